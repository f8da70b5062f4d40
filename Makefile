# brochop: build, simulate and check
SIGNOFF ?= signoff
CONFIG := signoff/brochop.toml
CORNERS := tt ss_hot ss_cold ff_cold
PYTHON ?= python3

.PHONY: all sim check test signoff review review-amp review-chopper review-sallen-key null clean

all: build/trim_sar.vvp

# trim logic for the co-simulated benches
build/trim_sar.vvp: rtl/trim_sar.sv tb/trim_sar_cosim.sv
	@mkdir -p build
	iverilog -g2012 -o $@ tb/trim_sar_cosim.sv rtl/trim_sar.sv

# start-up transient at typical, with its plot
sim: all
	$(SIGNOFF) sim $(CONFIG) startup --corner tt | tee build/startup_tt.log
	$(PYTHON) -m measure.plot_startup build/signoff/brochop.sim.startup/spec/startup/tt_sample_1/startup.dat docs/startup_tt.png

test:
	$(PYTHON) -m pytest -q tests

signoff: all
	@for config in signoff/*.toml; do case $$config in *.limits.toml) continue;; esac; \
	  echo "== $(SIGNOFF) run $$config"; $(SIGNOFF) run $$config || exit 1; done

check: test signoff

# review runs, recorded under runs/review
review: review-amp review-chopper review-sallen-key null

review-amp: all
	@mkdir -p runs/review
	for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) amp_tb --corner $$corner; done | tee runs/review/amp.txt

review-chopper: all
	@mkdir -p runs/review
	$(SIGNOFF) sim $(CONFIG) chopper_tb --corner ss_cold | tee runs/review/chopper.txt

review-sallen-key: all
	@mkdir -p runs/review
	$(SIGNOFF) sim $(CONFIG) opamp2_tb --corner ss_cold | tee runs/review/opamp2.txt

null: all
	@mkdir -p runs/review
	($(SIGNOFF) sim $(CONFIG) null_run --corner tt; $(SIGNOFF) sim $(CONFIG) null_run_tight --corner tt) | tee runs/review/null.txt

clean:
	rm -rf build
