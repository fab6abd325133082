# casweep build and test

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all norings setup test pytest signoff locate clean rings crossed comparator layout mismatch-seed \
	mux16-delays mux16-mismatch

all: rtl norings layout

# pi_core without its rings, for the comparison bench
norings:
	bash benches/make_norings.sh

include rtl/rules.mk

# pi_core drawn with the kit's PCells, and its picture
# The kit's PCell library writes a module under a fixed name in the temporary
# folder and deletes it, so builds that run at once (the faults) each get
# their own folder.
layout:
	@mkdir -p build/layout
	tmp=$$(mktemp -d build/layout/tmp.XXXXXX) && \
	  TMPDIR=$$PWD/$$tmp KLAYOUT_PATH=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/pi_core.py; \
	  status=$$?; rm -rf $$tmp; exit $$status

# Python packages the measurement code and the plots import
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# unit tests of the measurement code and the model
pytest:
	$(PYTHON) -m pytest -q tests

# whole sign-off on every configuration
signoff: all
	@set -e; for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config; \
	done

test: pytest signoff

# whole circuit locating an edge at typical, with a plot of the sweeps
locate: setup all
	signoff sim signoff/casweep.toml locate --corner typ
	$(PYTHON) -m casweep.plots locate build/signoff/casweep.sim.locate/spec/locate/typ doc/locate_typ.png

clean:
	rm -rf build spec

# pi_core's steps with and without its rings at every corner, both from the schematic
RING_CORNERS := typ slow_hot slow_cold fast_cold
rings: norings
	@mkdir -p build/rings
	@set -e; for bench in pi_phases pi_norings; do \
	  for corner in $(RING_CORNERS); do \
	    echo "rings: $$bench at $$corner"; \
	    signoff sim signoff/casweep.toml $$bench --corner $$corner --schematic --out build/rings/$$bench.$$corner \
	      > build/rings/$$bench.$$corner.log; \
	  done; \
	done
	@set -e; { \
	  printf '%-10s %-9s %6s %6s %6s  %s\n' bench corner least most error 'steps 0 to 15 (ps)'; \
	  for bench in pi_phases pi_norings; do \
	    for corner in $(RING_CORNERS); do \
	      awk -v bench=$$bench -v corner=$$corner ' \
	        /^step_min_ps = / { least = $$3 } \
	        /^step_max_ps = / { most = $$3 } \
	        /^step_error_ps = / { error = $$3 } \
	        /^step[0-9]+_ps = / { steps = steps sprintf(" %.1f", $$3) } \
	        END { printf "%-10s %-9s %6.1f %6.1f %6.1f %s\n", bench, corner, least, most, error, steps }' \
	        build/rings/$$bench.$$corner/spec/$$bench/$$corner/run.log; \
	    done; \
	  done; \
	} > build/rings/steps.txt
	@echo "rings: wrote build/rings/steps.txt"
	@cat build/rings/steps.txt

# each block's shortest bench at the crossed corners, outside CI
CROSSED_CORNERS := ss_cold_high,ff_hot_low,ss_bcs_cold,ss_bcs_hot,ff_wcs_cold,ff_hot_high,ss_hot_high,ff_cold_low
CROSSED_CORNERS := $(CROSSED_CORNERS),tt_hot_high,tt_hot_low,tt_cold_high,tt_cold_low
crossed: all
	@mkdir -p build
	signoff sim benches/crossed.toml pi_phases steps hold trim cal --corner $(CROSSED_CORNERS) \
	  --samples 0 -j 4 --out build/crossed | tee build/crossed.log

# the comparator's kickback and decision time, which no row judges
comparator: all
	@mkdir -p build
	signoff sim signoff/casweep.toml kick dec --corner typ,slow_cold,fast_cold -j 2 \
	  --out build/comparator | tee build/comparator.log

# the steps bench's 40 mismatch samples at both slow corners on a seed of your choice
SEED_CORNERS := slow_hot,slow_cold
mismatch-seed: all
	@test -n "$(SEED)" || { echo "mismatch-seed: give a seed, as in make mismatch-seed SEED=7"; exit 1; }
	@mkdir -p build
	signoff sim signoff/casweep.toml steps --corner $(SEED_CORNERS) --samples 40 --seed $(SEED) -j 2 \
	  --out build/seed$(SEED) > build/seed$(SEED).log
	$(PYTHON) -m casweep.mismatch build/seed$(SEED)/spec/steps | tee build/seed$(SEED).txt

# mux16 alone: each input's delay to y at four corners, which no row judges
# MUX16_CONFIG can name a copy of the configuration that simulates another mux16.
MUX16_CONFIG ?= signoff/casweep.toml
MUX16_DELAYS ?= build/mux16-delays
MUX16_CORNERS := typ,slow_hot,slow_cold,fast_cold
mux16-delays:
	@mkdir -p $(dir $(MUX16_DELAYS))
	@echo "mux16-delays: simulating $(MUX16_CORNERS), log in $(MUX16_DELAYS).log"
	signoff sim $(MUX16_CONFIG) mux16_delays --corner $(MUX16_CORNERS) -j 2 \
	  --out $(MUX16_DELAYS) > $(MUX16_DELAYS).log
	@set -e; { \
	  printf '%-10s %9s %9s %9s  %s\n' corner least most adjacent 'delays of inputs 0 to 15 (ps)'; \
	  for corner in $$(echo $(MUX16_CORNERS) | tr , ' '); do \
	    awk -v corner=$$corner ' \
	      /^delay_min_ps = / { least = $$3; found++ } \
	      /^delay_max_ps = / { most = $$3; found++ } \
	      /^adjacent_max_ps = / { adjacent = $$3; found++ } \
	      /^delay[0-9]+_ps = / { delays = delays sprintf(" %.1f", $$3) } \
	      END { if (found != 3) { print "mux16-delays: no figures at " corner > "/dev/stderr"; exit 1 } \
	            printf "%-10s %9.2f %9.2f %9.2f %s\n", corner, least, most, adjacent, delays }' \
	      $(MUX16_DELAYS)/spec/mux16_delays/$$corner/post.log; \
	  done; \
	} > $(MUX16_DELAYS).txt
	@echo "mux16-delays: wrote $(MUX16_DELAYS).txt"
	@cat $(MUX16_DELAYS).txt

# mux16's random step error, with mismatch switched off in every other device
# The copies under MUX16_MISMATCH run pi_core from its schematic, because an extracted
# netlist keeps its mismatch. MUX16 can name another mux16 netlist. signoff's own verdict
# on the steps rows is not this target's, so the summary checks every run itself.
MUX16 ?= spice/mux16.sp
MUX16_MISMATCH ?= build/mux16-mismatch
MUX16_SAMPLES := 20
# Seed 0 draws the fixed samples that signoff run uses.
MUX16_SEED := 0
mux16-mismatch: rtl
	@mkdir -p $(MUX16_MISMATCH)
	$(PYTHON) -m casweep.mux16_mismatch copies $(MUX16) $(MUX16_MISMATCH)
	@echo "mux16-mismatch: simulating $(MUX16_SAMPLES) samples and the nominal run, log in $(MUX16_MISMATCH).log"
	signoff sim $(MUX16_MISMATCH)/casweep.toml steps --corner slow_cold --schematic \
	  --samples $(MUX16_SAMPLES) --seed $(MUX16_SEED) -j 2 --out $(MUX16_MISMATCH)/run > $(MUX16_MISMATCH).log \
	  || echo "mux16-mismatch: signoff reports a failed run or an unmet row, see $(MUX16_MISMATCH).log"
	$(PYTHON) -m casweep.mux16_mismatch summary $(MUX16) $(MUX16_MISMATCH)/run/spec/steps $(MUX16_SAMPLES) \
	  > $(MUX16_MISMATCH).txt
	@cat $(MUX16_MISMATCH).txt

# the steps bench at every corner on the schematic, beside the extracted pi_core of CI
STEPS_SCHEMATIC := build/steps-schematic
steps-schematic: rtl
	@mkdir -p build
	signoff sim signoff/casweep.toml steps --corner typ,slow_hot,slow_cold,fast_cold --schematic \
	  --samples 0 -j 2 --out $(STEPS_SCHEMATIC) | tee $(STEPS_SCHEMATIC).log

# every datasheet plot from one run's folder, for example RUN=build/signoff/casweep
# The pi_core picture comes from make layout.
RUN ?= build/signoff/casweep
plots: setup
	$(PYTHON) -m casweep.plots locate $(RUN)/spec/locate/typ doc/locate_typ.png
	$(PYTHON) -m casweep.plots sweeps $(RUN) doc/sweeps_typ.png
	$(PYTHON) -m casweep.plots steps $(RUN) $(STEPS_SCHEMATIC) doc/steps_corners.png
	$(PYTHON) -m casweep.plots hold $(RUN) doc/hold_error.png
	$(PYTHON) -m casweep.plots cal $(RUN) doc/cal_residual.png
	$(PYTHON) -m casweep.plots model $(RUN) doc/model_error.png

.PHONY: steps-schematic plots

# casweep_ctrl through the stock OpenROAD flow, in build/flow
.PHONY: flow
flow:
	bash flow/run.sh
