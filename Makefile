# ==============================================================================
# Makefile  Simulation, tests and sign-off of alolna4
# ==============================================================================

PYTHON  ?= python3
PYTHON_EXE ?= $(BIN)/python
VENV    := build/venv
BIN     := $(CURDIR)/$(VENV)/bin
CONFIG  := signoff/alolna4.toml
BANDS   := band_ghz=2.3,2.5,3.5,5.8
WITH_PY := PATH=$(BIN):$$PATH

.PHONY: all check test signoff layout extract layout-png calibrate taps crossings selftest selftest-runs selftest-windows change-noise flow touchstone plots datasheet-tables cosim yield clean fringe-compare settling decap-lead

# ------------------------------------------------------------------------------
# Main job: function and S-parameters at typical in all four bands
# ------------------------------------------------------------------------------
all: $(VENV)/ready extract
	$(WITH_PY) signoff sim $(CONFIG) function --corner typical --at $(BANDS)
	$(WITH_PY) signoff sim $(CONFIG) sparam --corner typical --at $(BANDS)

# ------------------------------------------------------------------------------
# Python packages of the post scripts and tests
# ------------------------------------------------------------------------------
$(VENV)/ready: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(BIN)/python -m pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

# ------------------------------------------------------------------------------
# Drawn blocks
# ------------------------------------------------------------------------------
# $(PYTHON_EXE) is the Python that holds the klayout module, else the venv's.
layout: build/gds/lna_core.gds build/gds/out_buffer.gds build/gds/lna_bias.gds \
        build/gds/det_pair.gds

build/gds/lna_core.gds: layout/lna_core.py
	$(PYTHON_EXE) layout/lna_core.py

build/gds/out_buffer.gds: layout/out_buffer.py
	$(PYTHON_EXE) layout/out_buffer.py

build/gds/lna_bias.gds: layout/lna_bias.py
	$(PYTHON_EXE) layout/lna_bias.py

build/gds/det_pair.gds: layout/det_pair.py
	$(PYTHON_EXE) layout/det_pair.py

# The amplifier is signed off on two merges of Magic's extraction: with the
# gate fringe restored, and with only the fringe that the kit's ng scaling
# leaves (the _kit netlists). The two bound what silicon may carry.
extract: build/pex/lna_core.spice build/pex/out_buffer.spice \
         build/pex/lna_core_kit.spice build/pex/out_buffer_kit.spice \
         build/pex/lna_bias.spice build/pex/lna_bias_kit.spice \
         build/pex/det_pair.spice build/pex/det_pair_kit.spice

build/pex/%.spice: build/gds/%.gds spice/%.sp layout/merge_fingers.py
	signoff extract signoff/$*.toml
	python3 layout/merge_fingers.py build/extracted/$*.spice $@

build/pex/%_kit.spice: build/pex/%.spice
	python3 layout/merge_fingers.py --kit-fringe build/extracted/$*.spice $@

# The pictures are committed beside their scripts.
layout-png: layout
	$(PYTHON_EXE) layout/png.py build/gds/lna_core.gds doc/lna_core_layout.png
	$(PYTHON_EXE) layout/png.py build/gds/out_buffer.gds doc/out_buffer_layout.png
	$(PYTHON_EXE) layout/png.py build/gds/lna_bias.gds doc/lna_bias_layout.png
	$(PYTHON_EXE) layout/png.py build/gds/det_pair.gds doc/det_pair_layout.png

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
check: $(VENV)/ready layout extract test fringe-compare signoff

test: $(VENV)/ready
	$(BIN)/python -m pytest -q tests

signoff: $(VENV)/ready layout extract
	@status=0; for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	  echo "signoff run $$config"; \
	  $(WITH_PY) signoff run $$config || status=1; \
	done; exit $$status

# ------------------------------------------------------------------------------
# Self-test sequencer
# ------------------------------------------------------------------------------
# Testbench and reset test in Icarus. The target fails unless both report zero.
selftest:
	@mkdir -p build/selftest
	sh tb/run_selftest.sh > build/selftest/summary.txt
	@cat build/selftest/summary.txt
	@grep -qx 'failures = 0' build/selftest/summary.txt
	@grep -qx 'unknown_outputs = 0' build/selftest/summary.txt
	@grep -qx 'judge_failures = 0' build/selftest/summary.txt

# The transistor runs behind the windows on both netlists, then everything
# derived from them. tb/selftest_readings.csv, rtl/selftest_windows.svh,
# tb/selftest_cases.svh and doc/selftest_windows.rst are generated and
# committed. RUNS_CORNERS=typical takes one corner only.
RUNS_JOBS    ?= 3
RUNS_CORNERS ?= typical,slow_cold,slow_hot,fast_cold

selftest-runs: $(VENV)/ready extract
	$(WITH_PY) $(BIN)/python tools/selftest_runs.py --corners $(RUNS_CORNERS) --jobs $(RUNS_JOBS)
	$(BIN)/python tools/selftest_windows.py

# Windows, pair guard and testbench cases from the recorded runs alone
selftest-windows: $(VENV)/ready
	$(BIN)/python tools/selftest_windows.py

# ------------------------------------------------------------------------------
# Records outside CI
# ------------------------------------------------------------------------------
# The sequencer in Icarus drives the amplifier in ngspice through d_cosim,
# at typical with the extracted core, through all four bands.
cosim: $(VENV)/ready extract
	@mkdir -p build/cosim
	iverilog -g2012 -Wno-timescale -I rtl -o build/cosim/cosim_top.vvp rtl/selftest_seq.sv rtl/selftest_judge.sv tb/cosim_top.sv
	$(WITH_PY) signoff sim tools/cosim.toml cosim --corner typical --samples 0 > build/cosim/summary.txt 2>&1 \
	  || { tail -20 build/cosim/summary.txt; exit 1; }
	@grep -h -E "^(cosim|row) |band [0-9] test|done pass" build/cosim/summary.txt build/signoff/cosim.sim.cosim/spec/cosim/*/run.log

# Noise of a DET pin change for the sequencer's and the tester's reads, from
# .noise at the four corners on both fringe bounds
change-noise: $(VENV)/ready extract
	$(WITH_PY) signoff sim tools/selftest.toml det_noise --corner $(RUNS_CORNERS) --samples 0 -j 4 \
	  --out build/change_noise/fringe > build/change_noise.log 2>&1 || { tail -20 build/change_noise.log; exit 1; }
	$(WITH_PY) signoff sim tools/selftest.toml det_noise $(KIT_NETLISTS) --corner $(RUNS_CORNERS) --samples 0 -j 4 \
	  --out build/change_noise/kit >> build/change_noise.log 2>&1 || { tail -20 build/change_noise.log; exit 1; }
	$(BIN)/python tools/change_noise.py --runs build/change_noise

# Stock OpenROAD flow of the sequencer alone, with its slack and violations
flow:
	sh flow/run.sh

# The conversion ratio in benches/reading.inc is raw_db less pins_db of this run.
calibrate: $(VENV)/ready extract
	$(WITH_PY) signoff sim $(CONFIG) detector --corner typical --at band_ghz=3.5

# S-parameters with and without the detector taps, in a copy of the project.
taps: $(VENV)/ready extract
	$(WITH_PY) $(BIN)/python tools/taps.py

# Each block's shortest bench once at the crossings that the corners skip, on
# both fringe bounds. Every crossing also gives its own temp and vdd, because
# the detector rows that carry their own would otherwise add runs away from
# the crossing. The detector runs the -40 dBm tone and the -25 dBm self-test
# tone in each band, about 60 s a run, so the target takes about 45 minutes
# at two jobs.
CROSSINGS     := ss_cold_1v32:-40:1.32 ff_hot_1v08:85:1.08 ff_hot_1v08_wcs:85:1.08 \
                 ss_hot_bcs:85:1.08 ss_cold_bcs:-40:1.08 ff_cold_wcs:-40:1.32
CROSS_BENCHES := headroom power tank sparam noise detector
KIT_NETLISTS  := -D core=build/pex/lna_core_kit.spice -D buffer=build/pex/out_buffer_kit.spice \
                 -D bias=build/pex/lna_bias_kit.spice -D detectors=build/pex/det_pair_kit.spice
CROSS_JOBS    ?= 3

crossings: $(VENV)/ready extract
	@status=0; for bound in fringe kit; do \
	  case $$bound in \
	    kit) netlists="$(KIT_NETLISTS)" ;; \
	    *)   netlists="" ;; \
	  esac; \
	  mkdir -p build/crossings/$$bound; \
	  for crossing in $(CROSSINGS); do \
	    corner=$${crossing%%:*}; rest=$${crossing#*:}; temp=$${rest%%:*}; vdd=$${rest#*:}; \
	    for bench in $(CROSS_BENCHES); do \
	      log=build/crossings/$$bound/$$corner.$$bench.log; \
	      $(WITH_PY) signoff sim tools/crossings.toml $$bench --corner $$corner --at $(BANDS) \
	        --at temp=$$temp --at vdd=$$vdd --samples 0 -j $(CROSS_JOBS) $$netlists \
	        --out build/crossings/$$bound/$$corner.$$bench > $$log 2>&1 || { status=1; echo "error: $$log"; }; \
	      grep -E "^($$bench|row) " $$log | sed "s/^/$$bound /"; \
	    done; \
	  done; \
	done; exit $$status

# Stability and S21 at every corner and band on the fringe netlist, in a copy
# of the project whose cascode decap lead is LEAD um (1 nH per mm)
LEAD      ?= 1000
LEAD_JOBS ?= 3

decap-lead: $(VENV)/ready extract
	$(WITH_PY) $(BIN)/python tools/decap_lead.py --lead $(LEAD) --jobs $(LEAD_JOBS)

# The merged netlists against Magic's per-finger ones at typical, every band
fringe-compare: $(VENV)/ready extract
	$(WITH_PY) $(BIN)/python tools/fringe_compare.py

# Band-switch settling to 0.1 dB at the four corners, every band
settling: $(VENV)/ready extract
	@mkdir -p build/settling
	$(WITH_PY) signoff sim tools/plots.toml settling --corner typical,slow_cold,slow_hot,fast_cold \
	  --at $(BANDS) --samples 0 -j 4 --out build/settling/signoff > build/settling/settling.log 2>&1 \
	  || { tail -20 build/settling/settling.log; exit 1; }
	@grep -E "^settling " build/settling/settling.log

# ------------------------------------------------------------------------------
# Datasheet records at typical, extracted core
# ------------------------------------------------------------------------------
# build/touchstone/alolna4_<band>.s2p, one file for each band state
touchstone: $(VENV)/ready extract
	$(WITH_PY) $(BIN)/python tools/touchstone.py

# The PNGs in doc/ are generated here and committed. The last step prints
# the S21 derived from the detector reading beside the simulated S21.
plots: $(VENV)/ready extract
	$(WITH_PY) $(BIN)/python tools/plot_sparam.py
	$(WITH_PY) $(BIN)/python tools/plot_tank.py
	$(WITH_PY) $(BIN)/python tools/plot_detector.py
	$(WITH_PY) $(BIN)/python tools/derived_s21.py

# doc/characteristics*.rst are generated from the last full sign-off run in
# build/signoff, and RUN names that run in their first sentence.
RUN ?= last sign-off run

datasheet-tables: $(VENV)/ready
	$(BIN)/python tools/datasheet_table.py signoff/alolna4.toml build/signoff/alolna4/spec/values.csv \
	  doc/characteristics.rst --run "$(RUN)" \
	  --bound signoff/alolna4_kit.toml build/signoff/alolna4_kit/spec/values.csv \
	  --bands gain,noise_figure,input_match,tank_centre,stability_k,stability_delta,detector_gain
	$(BIN)/python tools/datasheet_table.py signoff/alolna4_kit.toml build/signoff/alolna4_kit/spec/values.csv \
	  doc/characteristics_kit.rst --run "$(RUN)" \
	  --bands gain,noise_figure,input_match,tank_centre,stability_k,stability_delta
	$(BIN)/python tools/datasheet_table.py signoff/lna_core.toml build/signoff/lna_core/spec/values.csv \
	  doc/characteristics_core.rst --run "$(RUN)"
	$(BIN)/python tools/datasheet_table.py signoff/out_buffer.toml build/signoff/out_buffer/spec/values.csv \
	  doc/characteristics_buffer.rst --run "$(RUN)"
	$(BIN)/python tools/datasheet_table.py signoff/lna_bias.toml build/signoff/lna_bias/spec/values.csv \
	  doc/characteristics_bias.rst --run "$(RUN)"
	$(BIN)/python tools/datasheet_table.py signoff/det_pair.toml build/signoff/det_pair/spec/values.csv \
	  doc/characteristics_detectors.rst --run "$(RUN)"

# Model tank yield over many mismatch samples at the slow and fast ends, 1.08 V.
# The row line gives the share in window, the mismatch lines the error range,
# and doc/yield.png is generated from the runs.
YIELD_SAMPLES := 200
YIELD_JOBS    ?= 2

yield: $(VENV)/ready extract
	@mkdir -p build/yield
	@$(WITH_PY) signoff sim $(CONFIG) yield --corner slow_hot,fast_cold --at vdd=1.08 \
	  --samples $(YIELD_SAMPLES) -j $(YIELD_JOBS) --out build/yield/signoff \
	  > build/yield/yield.log 2>&1; status=$$?; \
	  grep -E "^(yield|row) " build/yield/yield.log; \
	  echo "log: build/yield/yield.log"; exit $$status
	$(WITH_PY) $(BIN)/python tools/plot_yield.py

clean:
	rm -rf build spec
