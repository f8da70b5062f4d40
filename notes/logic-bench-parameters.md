# logic_bench: loop model run on a committed parameter file

## What failed

The logic bench read runs/model/params_tt.txt, which `make model-params` writes outside CI. After a
change to the amplifier, the DAC or the core, the trim search would still be checked around the old
gain, DAC step and integrator, and the row would not notice.

## Cause

The parameters were made once from a model bench run at tt and committed, and the bench took that
file as its default.

## Fix

The bench now lists the readout's cells in its entry in signoff/brochop.toml and runs the model
bench's block decks (model_amp, model_core_dc, model_gm, model_core_tran) at tt through the same
code in measure/model.py, then writes params.txt in its own run folder. Its log names each deck,
its run time and its log. A parameter file is read only in a run by hand, with --folder and
--params. The row takes about 1.8 run-minutes instead of a few seconds, almost all of it in
model_amp (41 s) and model_core_tran (52 s). runs/model/params_tt.txt stays as the record that the
model records were made from.
