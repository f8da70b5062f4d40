* every block of the readout, for the benches
.include ../circuit/bias.spice
.include ../circuit/clockgen.spice
.include ../circuit/buffer.spice
.include ../circuit/gain_ctl.spice
.include ../circuit/chopper.spice
.include ../circuit/feedback.spice
.include ../circuit/amp.spice
.include ../circuit/dac.spice
.include ../circuit/opamp2.spice
.include ../circuit/sallen_key.spice
.include ../circuit/int_rc.spice
.include ../circuit/integrator.spice
.include ../circuit/gm.spice
.include ../circuit/rrl_core.spice
.include ../circuit/rrl_atten.spice
.include ../circuit/latch.spice
.include ../circuit/readout.spice
