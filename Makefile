# Lyntrim: benches, tests and sign-off

CONFIG ?= signoff/lyntrim.toml
CORNER ?= tt
PYTHON_EXE ?= python3
BENCHES := rail trim vout line loop step write quiescent noise model logic flow

# The benches' post scripts and the tests need numpy and scipy, which the machine's own
# python3 lacks, so every target that runs them puts this venv first on PATH.
VENV ?= build/venv
RUN := PATH=$(abspath $(VENV))/bin:$$PATH

.PHONY: rail test unit signoff pending crossings headroom ramp-down plots yield layout layout-png decoder $(BENCHES)

# MAIN JOB
rail: layout $(VENV)/bin/python
	$(RUN) signoff sim $(CONFIG) rail --corner $(CORNER)

# TESTS
test: unit signoff pending

unit: $(VENV)/bin/python
	$(RUN) python3 -m pytest -q tests

signoff: layout decoder $(VENV)/bin/python
	@set -e; export PATH=$(abspath $(VENV))/bin:$$PATH; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "== signoff run $$config"; \
	  start=$$(date +%s); \
	  signoff run $$config; \
	  echo "wall time of $$config: $$(( $$(date +%s) - start )) s"; \
	  python3 tools/bench_times.py $$config; \
	done

pending:
	@echo "== signoff/pending"; cat signoff/pending

# ONE BENCH AT ONE CORNER
$(filter-out rail,$(BENCHES)): layout $(VENV)/bin/python
	$(RUN) signoff sim $(CONFIG) $@ --corner $(CORNER)

# CROSSINGS
# every bench once at the crossings of process, temperature, supply, passives and bias;
# the verdict may be FAIL, and the table is kept either way
crossings: layout $(VENV)/bin/python
	python3 runs/crossings_config.py > runs/crossings.toml
	mkdir -p runs/crossings
	echo "signoff run runs/crossings.toml" > runs/crossings/command.txt
	$(RUN) signoff run runs/crossings.toml > runs/crossings/signoff.log 2>&1 || test $$? -eq 1
	tail -n 1 runs/crossings/signoff.log
	cp build/signoff/crossing_sweep/spec/table.md build/signoff/crossing_sweep/spec/values.csv runs/crossings/

# HEADROOM
# Saturation margin of every OTA device at the rail bench's trough and at zero load. The margins
# need the core's own device names, so this runs on the schematic; the table goes to runs/headroom/.
headroom: layout $(VENV)/bin/python
	mkdir -p build runs/headroom
	python3 runs/headroom_config.py > build/headroom.toml
	echo "signoff sim build/headroom.toml headroom --corner tt,ss_cold,ff_hot --schematic --out build/signoff/headroom" > runs/headroom/command.txt
	$(RUN) signoff sim build/headroom.toml headroom --corner tt,ss_cold,ff_hot --schematic --out build/signoff/headroom > build/headroom.log 2>&1 || test $$? -eq 1
	tail -n 3 build/headroom.log
	grep -q "^headroom ff_hot: " build/headroom.log
	cp build/signoff/headroom/spec/table.md build/signoff/headroom/spec/values.csv runs/headroom/
	grep -H "^worst" build/signoff/headroom/spec/headroom/*/command.log > runs/headroom/worst.txt

# DECODER
# the stock OpenROAD flow in build/decoder, then the SPICE netlist written from its routed Verilog
ROUTED := build/decoder/orfs/results/sky130hd/decoder/base/6_final.v

decoder:
	python3 flow/run.py
	python3 flow/write_spice.py $(ROUTED) circuits/decoder.sp

# YIELD
# The model bench at each corner over YIELD_SAMPLES mismatch samples, then the model over
# 10,000 synthetic parts a corner with the tester's record, noise and reject limit.
# YIELD_FLAGS goes to signoff sim, for example "--schematic -j 3". signoff sim exits with 1 for a
# missed row as well as for a failed run, so a corner stands only if both summaries carry figures.
YIELD_SAMPLES ?= 20
YIELD_CORNERS ?= tt ss_cold ff_hot
YIELD_FLAGS ?=
YIELD_NETLIST = $(if $(findstring --schematic,$(YIELD_FLAGS)),schematic core,extracted core)

yield: layout decoder $(VENV)/bin/python
	rm -rf build/yield
	mkdir -p build/yield runs/yield
	set -e; export PATH=$(abspath $(VENV))/bin:$$PATH; for corner in $(YIELD_CORNERS); do \
	  log=build/yield/$$corner.log; \
	  signoff sim $(CONFIG) model --corner $$corner --samples $(YIELD_SAMPLES) $(YIELD_FLAGS) --out build/yield/$$corner \
	    > $$log 2>&1 || test $$? -eq 1 || { tail -n 5 $$log; exit 1; }; \
	  grep -q "^model $$corner mismatch: psg_error_db=" $$log || { tail -n 5 $$log; exit 1; }; \
	  grep -q "^model $$corner: psg_error_db=" $$log || { tail -n 5 $$log; exit 1; }; \
	  tail -n 3 $$log; \
	done
	echo 'make yield YIELD_SAMPLES=$(YIELD_SAMPLES) YIELD_CORNERS="$(YIELD_CORNERS)" YIELD_FLAGS="$(YIELD_FLAGS)"' \
	  > runs/yield/command.txt
	cat build/yield/*.log > runs/yield/model_runs.log
	$(RUN) python3 -m model.trimmed_yield build/yield/*/spec/model/*_sample_*/model_params.json --parts 10000 --seed 1 \
	  --netlist "$(YIELD_NETLIST)" --out runs/yield > /dev/null
	head -n 40 runs/yield/yield.md

# RAMP-DOWN
# the supply falls to 0 V in 100 us to 100 ns at zero and full load; the rows gate nothing,
# and the waveforms stay in build/signoff/ramp_down
ramp-down: layout $(VENV)/bin/python
	mkdir -p build runs/ramp_down
	python3 runs/ramp_down_config.py > build/ramp_down.toml
	echo "signoff run build/ramp_down.toml -j 2" > runs/ramp_down/command.txt
	$(RUN) signoff run build/ramp_down.toml -j 2 > build/ramp_down.log 2>&1 || test $$? -eq 1
	tail -n 1 build/ramp_down.log
	cp build/signoff/ramp_down/spec/table.md build/signoff/ramp_down/spec/values.csv runs/ramp_down/
	python3 runs/ramp_down_table.py runs/ramp_down/values.csv runs/ramp_down/cases.md

# DATASHEET CURVES
# Own runs at tt, ss_cold and ff_hot into build/signoff/plots, drawn into doc/*.png. The
# venv with matplotlib is made here, not in CI; PLOT_VENV may name one that exists.
PLOT_VENV ?= build/plot-venv

plots: layout $(PLOT_VENV)/bin/python
	mkdir -p build
	python3 doc/plots/config.py > build/plots.toml
	start=$$(date +%s); \
	PATH=$(abspath $(PLOT_VENV))/bin:$$PATH signoff run build/plots.toml -j 2 > build/plots.log 2>&1; \
	echo "plot runs: $$(( $$(date +%s) - start )) s of wall time"
	tail -n 1 build/plots.log
	python3 tools/bench_times.py build/plots.toml
	$(PLOT_VENV)/bin/python doc/plots/draw.py build/signoff/plots doc

$(PLOT_VENV)/bin/python:
	python3 -m venv $(PLOT_VENV)
	$(PLOT_VENV)/bin/pip install numpy scipy matplotlib

$(VENV)/bin/python:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check numpy scipy pytest klayout

# LAYOUT
# layout/rules.py checks lvtn.4b, which neither sign-off deck checks
layout:
	$(PYTHON_EXE) layout/core.py build/gds/core.gds
	$(PYTHON_EXE) layout/rules.py build/gds/core.gds

layout-png: layout
	$(PYTHON_EXE) layout/picture.py build/gds/core.gds doc/core_layout.png
