# ==========================================================================
# Makefile                 Build, simulate and sign off Overhold
# ==========================================================================

RANGE      ?= fast
CORNER     ?= tt
SAMPLES    ?=
JOBS       ?= 8
CORNERS    := tt ss_hot ss_cold ff_cold
CROSSINGS  := ss_cold,ff_hot_low,ss_hot_low_rc,ff_cold_rc
SKEWED     := sf_typical,fs_typical
VENV       := build/venv
PYTHON     := $(VENV)/bin/python
PYTHON_EXE ?= /opt/eda/bin/python

# The SFDR script that signoff runs takes python3 from the environment.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

ifeq ($(RANGE),fast)
  FAST := 1
else ifeq ($(RANGE),slow)
  FAST := 0
else
  $(error RANGE must be fast or slow, not '$(RANGE)')
endif

# ff_cold_rc is the fifth locked corner, taken only by the switch stress row,
# and ff_hot_low the crossing that the settling and model rows also hold.
ifeq ($(filter $(CORNER),$(CORNERS) ff_cold_rc ff_hot_low),)
  $(error CORNER must be one of $(CORNERS) ff_cold_rc ff_hot_low, not '$(CORNER)')
endif

SIM     = signoff sim signoff/overhold.toml
SIM_OTA = signoff sim signoff/ota.toml
GDS     = build/layout/ota.gds
MC_RUN  = build/mc/$(CORNER)_$(RANGE)$(if $(SAMPLES),_$(SAMPLES))
CROSSING_LIMITS = signoff/overhold.limits.toml signoff/overhold.toml benches/crossings.toml

.PHONY: all build venv sim corners crossings mc test layout layout-plot drc lvs pex input-cm trim-bench sta model-check model-records datasheet clean

all: build

# ---- Build ------------------------------------------------------------------

build: build/rtl/trim_sar.vvp

venv: $(VENV)/installed

# Python packages that the tests and the SFDR script import, in a virtual
# environment under build/.
$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

build/rtl/trim_sar.vvp: rtl/trim_sar.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -s trim_sar_cosim -o $@ $<

# ---- Simulation -------------------------------------------------------------

sim: build venv
	$(SIM) hold --corner $(CORNER) --at fast=$(FAST) --samples 0

corners: build venv
	for corner in $(CORNERS); do \
	  for bench in settling sfdr loop cmfb; do \
	    $(SIM) $$bench --corner $$corner --at fast=$(FAST) --samples 0 || exit 1; \
	  done; \
	done

# SAMPLES empty keeps the row's own count, as CI runs it.
mc: build venv
	$(SIM) offset --corner $(CORNER) --at fast=$(FAST) -j $(JOBS) \
	  $(if $(SAMPLES),--samples $(SAMPLES)) --out $(MC_RUN)
	$(PYTHON) scripts/mc_summary.py $(MC_RUN) signoff/overhold.limits.toml signoff/overhold.toml

# Each block's shortest bench at the crossings of the specification's
# ranges, outside CI, in the ranges that its rows name; the corners are in
# benches/crossings.toml. Both runs go ahead and a miss in either fails.
crossings: build venv layout
	status=0; \
	signoff sim benches/crossings.toml loop cmfb startup settling model trimdac \
	  bootstrap_block clockgen_block comparator_block trim_logic_block \
	  --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/crossings/main || status=1; \
	signoff sim benches/crossings.toml comparator_block trimdac offset \
	  --corner $(SKEWED) --samples 0 -j $(JOBS) --out build/crossings/skewed || status=1; \
	for run in main skewed; do \
	  $(PYTHON) scripts/mc_summary.py --by-corner build/crossings/$$run $(CROSSING_LIMITS) \
	    > build/crossings/$$run.rst || status=1; \
	done; \
	exit $$status

# ---- Tests and sign-off -----------------------------------------------------

# The core's sign-off runs beside the hold's, which takes most of the time,
# and its log is printed after it; either verdict failing fails the target.
test: build venv layout
	$(PYTHON) -m pytest -q tests
	mkdir -p build/logs
	signoff run signoff/ota.toml > build/logs/signoff_ota.log 2>&1 & ota_pid=$$!; \
	signoff run signoff/overhold.toml; overhold=$$?; \
	wait $$ota_pid; ota=$$?; \
	echo "---- signoff run signoff/ota.toml, run beside the above ----"; \
	cat build/logs/signoff_ota.log; \
	test $$overhold -eq 0 && test $$ota -eq 0
	$(PYTHON) scripts/results_table.py build/signoff/overhold/spec/table.md build/signoff/ota/spec/table.md > build/results.md
	@echo "---- signoff/pending ----"
	@cat signoff/pending

# ---- Drawn core -------------------------------------------------------------

layout: $(GDS)

$(GDS): layout/ota.py circuits/ota.sp circuits/cmfb.sp
	mkdir -p build/layout
	$(PYTHON_EXE) layout/ota.py $@

# The committed picture of the cell, redrawn by hand when the cell changes.
layout-plot: layout
	$(PYTHON_EXE) scripts/layout_png.py $(GDS) doc/ota_layout.png

drc: layout
	signoff run signoff/ota.toml --only drc

lvs: layout
	signoff run signoff/ota.toml --only lvs

# Extraction, then the core's own benches on the extracted netlist.
pex: layout build venv
	signoff extract signoff/ota.toml ota
	$(SIM_OTA) ota_loop --corner $(CORNER) --samples 0 --out build/pex/ota_loop
	$(SIM) settling cmfb loop offset_mid --corner $(CORNER) --samples 0 --out build/pex/hold

# ---- Input common-mode range ---------------------------------------------------

INPUT_CM         := 0.8 1.0
INPUT_CM_CORNERS := tt ss_cold
INPUT_CM_LIMITS  := signoff/overhold.limits.toml signoff/overhold.toml

# Settling and the offset rows' six fixed-seed samples, both ranges, at each
# input common mode and corner, outside CI. Every run goes ahead and a miss
# in any of them fails the target at the end.
input-cm: build venv layout
	status=0; \
	for vicm in $(INPUT_CM); do \
	  for corner in $(INPUT_CM_CORNERS); do \
	    run=build/input_cm/$${corner}_$$vicm; \
	    $(SIM) settling --corner $$corner --at vicm=$$vicm --samples 0 -j 2 \
	      --out $$run/settling || status=1; \
	    $(PYTHON) scripts/mc_summary.py --by-corner $$run/settling $(INPUT_CM_LIMITS) \
	      > $$run/settling.rst || status=1; \
	    $(SIM) offset --corner $$corner --at vicm=$$vicm -j 2 \
	      --out $$run/offset || status=1; \
	    $(PYTHON) scripts/mc_summary.py $$run/offset $(INPUT_CM_LIMITS) \
	      > $$run/offset.rst || status=1; \
	  done; \
	done; \
	exit $$status

# ---- Chip model -------------------------------------------------------------

# The model bench at one corner and range: block runs, the model in Icarus
# and the settling-time comparison.
model-check: build venv layout
	$(SIM) model --corner $(CORNER) --at fast=$(FAST) --out build/model/$(CORNER)_$(RANGE)

# Records too long for CI, from the model with the parameters of the model
# bench at CORNER and RANGE: a 4096-point coherent SFDR record and the trim
# search over the whole offset range (doc/model_records.rst).
model-records: model-check
	$(PYTHON) scripts/model_records.py $(wildcard build/model/$(CORNER)_$(RANGE)/spec/model/*/model_parameters.txt) \
	  --run "make model-check CORNER=$(CORNER) RANGE=$(RANGE) at commit $$(git rev-parse --short HEAD)" \
	  $(if $(filter slow,$(RANGE)),--slow) --work build/model/records

# ---- Trim logic -------------------------------------------------------------

# The logic bench and the reset test as sign-off runs them; a figure above
# zero fails the target.
LOGIC_RUN = build/logic

trim-bench:
	mkdir -p $(LOGIC_RUN)
	python3 benches/logic.py --work $(LOGIC_RUN) > $(LOGIC_RUN)/figures.txt; \
	status=$$?; cat $(LOGIC_RUN)/figures.txt; test $$status -eq 0
	@grep -qx 'failures = 0' $(LOGIC_RUN)/figures.txt && \
	  grep -qx 'unknown_outputs = 0' $(LOGIC_RUN)/figures.txt || \
	  { echo "make $@: the logic bench or the reset test has failures" >&2; exit 1; }

# ---- Flow -------------------------------------------------------------------

CLOCK_PERIOD ?= 200
STA_PERIODS  ?= 10 8 6 5 4.5 4 3
FLOW_RUN      = python3 flow/run.py --cores 2

.PHONY: sta-sweep

sta:
	$(FLOW_RUN) --period $(CLOCK_PERIOD) --work build/flow

# Each period runs in its own folder, and a failed run does not stop the
# sweep. The verdict of every period is repeated at the end.
sta-sweep:
	mkdir -p build/flow/sweep
	status=0; rm -f build/flow/sweep/summary.txt; \
	for period in $(STA_PERIODS); do \
	  echo "---- $$period ns ----"; \
	  if $(FLOW_RUN) --period $$period --work build/flow/sweep/$$period > build/flow/sweep/$$period.txt; then \
	    grep '^period' build/flow/sweep/$$period.txt >> build/flow/sweep/summary.txt; \
	  else \
	    echo "period $$period ns: flow or timing failed" >> build/flow/sweep/summary.txt; status=1; \
	  fi; \
	  cat build/flow/sweep/$$period.txt; \
	done; \
	echo "---- sweep ----"; \
	cat build/flow/sweep/summary.txt; \
	exit $$status

# ---- Datasheet --------------------------------------------------------------

# The last sign-off run, as make test leaves it. The script stops with a
# message when a run folder or one of its files is missing.
datasheet: venv
	$(PYTHON) scripts/datasheet.py build/signoff/overhold build/signoff/ota

clean:
	rm -rf build
