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

# ff_cold_rc is the fifth locked corner, taken only by the switch stress row.
ifeq ($(filter $(CORNER),$(CORNERS) ff_cold_rc),)
  $(error CORNER must be one of $(CORNERS) ff_cold_rc, not '$(CORNER)')
endif

SIM     = signoff sim signoff/overhold.toml
SIM_OTA = signoff sim signoff/ota.toml
GDS     = build/layout/ota.gds
MC_RUN  = build/mc/$(CORNER)_$(RANGE)$(if $(SAMPLES),_$(SAMPLES))
CROSSING_LIMITS = signoff/overhold.limits.toml signoff/overhold.toml benches/crossings.toml

.PHONY: all build venv sim corners crossings mc test layout layout-plot drc lvs pex input-cm trim-bench sta model-check datasheet clean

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
	signoff sim benches/crossings.toml loop cmfb startup settling trimdac \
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

input-cm:
	@echo "make $@: not built yet" >&2
	@exit 1

# ---- Chip model -------------------------------------------------------------

model-check:
	@echo "make $@: not built yet; see signoff/pending" >&2
	@exit 1

# ---- Trim logic -------------------------------------------------------------

trim-bench:
	@echo "make $@: not built yet; see signoff/pending" >&2
	@exit 1

# ---- Flow -------------------------------------------------------------------

sta:
	@echo "make $@: not built yet; see signoff/pending" >&2
	@exit 1

# ---- Datasheet --------------------------------------------------------------

datasheet:
	@echo "make $@: not built yet; see signoff/pending" >&2
	@exit 1

clean:
	rm -rf build
