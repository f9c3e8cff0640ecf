# Rudlo: build, simulate and sign off

PYTHON ?= python3
BUILD := build
VENV := $(BUILD)/venv
LAYOUT_GDS := $(BUILD)/layout/rudlo_ladder.gds
CONFIGS := $(wildcard signoff/*.toml)
CORNER ?= tt

# command benches call python3, which must be the project's own
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all layout layout-png trim test pytest signoff sim gmid cosim spread-unregulated search-no-tone crossings search-mismatch search-offset detect-readback threshold-sensitivity testpath clean

all: test

$(VENV)/ready: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet numpy pytest matplotlib
	touch $@

include rtl/cosim.mk

# MAIN JOB
# The whole circuit trims itself at typical: gain code, cutoff code, valid, edge and cutoff.
trim: $(VENV)/ready $(LAYOUT_GDS)
	signoff sim signoff/rudlo.toml search --corner tt --samples 0

# TESTS
# Each step appends its wall time and CPU seconds (user plus system, children included) to
# $(CPU_LOG), which .ci/run sums.
CPU_LOG := $(BUILD)/cpu.txt
TIMED = /usr/bin/time -a -o $(abspath $(CPU_LOG)) -f "$(1) %e %U %S"

test: pytest signoff

pytest: $(VENV)/ready
	@mkdir -p $(BUILD)
	$(call TIMED,pytest) $(VENV)/bin/python -m pytest -q tests

signoff: $(VENV)/ready $(LAYOUT_GDS)
	@mkdir -p $(BUILD)
	@for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; \
	  $(call TIMED,$$config) signoff run $$config || exit 1; \
	done

# DESIGN AIDS
sim: $(VENV)/ready $(LAYOUT_GDS)
	signoff sim signoff/rudlo.toml $(BENCH) --corner $(CORNER) --samples 0

gmid: $(VENV)/ready
	$(VENV)/bin/python tools/gmid.py --out $(BUILD)/gmid

# Divider taps, mux and detector preamp at tt, schematic, outside signoff.
testpath:
	cd studies && ngspice -b testpath_tt.sp

# The whole circuit with no tester tone must end its search with valid = 0.
search-no-tone: $(VENV)/ready
	RUDLO_SEARCH_TONE=0 signoff sim signoff/rudlo.toml search --corner tt --samples 0

# The crossings beyond the locked corners (studies/crossings.toml), each bench at each crossing.
CROSSINGS := ss_1v89_0c,ff_1v71_85c,ss_1v71_0c_rc_low,ff_1v89_0c_rc_high
crossings: $(VENV)/ready $(LAYOUT_GDS)
	status=0; for bench in filter detect stability startup search; do \
	  signoff sim studies/crossings.toml $$bench --corner $(CROSSINGS) --samples 0 -j 4 \
	    --out $(BUILD)/crossings/$$bench || status=1; \
	done; exit $$status

# The whole circuit trims itself under 8 mismatch samples at tt.
search-mismatch: $(VENV)/ready $(LAYOUT_GDS)
	signoff sim signoff/rudlo.toml search --corner tt --samples 8 -j 4 --out $(BUILD)/search-mismatch

# The search with an offset of +0.5 dB and -0.5 dB between the detectors, on patched copies.
OFFSET_CORNERS := tt,ff_1v89_0c
search-offset: $(VENV)/ready $(LAYOUT_GDS)
	status=0; for sign in plus minus; do \
	  copy=$(BUILD)/offset_$$sign; rm -rf $$copy && mkdir -p $$copy; \
	  tar -c --exclude=./build . | tar -x -C $$copy; \
	  mkdir -p $$copy/build/layout && cp $(LAYOUT_GDS) $$copy/build/layout/; \
	  (cd $$copy && patch -p1 --quiet < studies/detector_offset_$$sign.patch) || exit 1; \
	  (cd $$copy && signoff sim signoff/rudlo.toml search --corner $(OFFSET_CORNERS) --samples 0 -j 2) || status=1; \
	done; exit $$status

# The detect bench at tt on a patched copy with +0.3 dB between the detectors, which must read
# e 0.30 dB below the product's.
READBACK_OUT ?= $(BUILD)/detect_readback_run
detect-readback: $(VENV)/ready $(LAYOUT_GDS)
	copy=$(BUILD)/detect_readback; rm -rf $$copy && mkdir -p $$copy; \
	tar -c --exclude=./build . | tar -x -C $$copy; \
	mkdir -p $$copy/build/layout && cp $(LAYOUT_GDS) $$copy/build/layout/; \
	(cd $$copy && patch -p1 --quiet < studies/detector_offset_readback.patch) || exit 1; \
	cd $$copy && signoff sim signoff/rudlo.toml detect --corner tt --samples 0 --out $(abspath $(READBACK_OUT))

# Threshold sensitivity of the code-0 cutoff and the cell Gm at tt, on a patched copy: the rail's devices
# with the drawn ladder, then the rail's and the cells' devices with the schematic ladder.
SENSITIVITY := $(BUILD)/threshold
threshold-sensitivity: $(VENV)/ready $(LAYOUT_GDS)
	rm -rf $(SENSITIVITY) && mkdir -p $(SENSITIVITY)/copy
	tar -c --exclude=./build . | tar -x -C $(SENSITIVITY)/copy
	mkdir -p $(SENSITIVITY)/copy/build/layout && cp $(LAYOUT_GDS) $(SENSITIVITY)/copy/build/layout/
	cd $(SENSITIVITY)/copy && patch -p1 --quiet < studies/threshold_shift.patch
	cd $(SENSITIVITY)/copy && signoff sim studies/threshold.toml sensitivity --corner tt --samples 0 \
	  --out $(abspath $(SENSITIVITY))/rail
	cd $(SENSITIVITY)/copy && signoff sim studies/threshold.toml sensitivity --corner tt --samples 0 --schematic \
	  --out $(abspath $(SENSITIVITY))/cells

# The untrimmed spread with the rail bypassed, on a patched copy outside the product.
UNREGULATED := $(BUILD)/unregulated
SPREAD_CORNERS := tt ss_1v71_85c ss_1v71_0c ff_1v89_0c
spread-unregulated: $(VENV)/ready
	rm -rf $(UNREGULATED) && mkdir -p $(UNREGULATED)
	tar -c --exclude=./build . | tar -x -C $(UNREGULATED)
	cd $(UNREGULATED) && patch -p1 --quiet < tools/rail_bypass.patch
	cd $(UNREGULATED) && for corner in $(SPREAD_CORNERS); do \
	  signoff sim signoff/rudlo.toml filter --corner $$corner --samples 0; \
	done

# LAYOUT
# The drawn ladder; signoff/ladder.toml reads its GDS.
layout: $(LAYOUT_GDS)

$(VENV)/gdstk: $(VENV)/ready
	$(VENV)/bin/pip install --quiet gdstk
	touch $@

$(LAYOUT_GDS): layout/rudlo_ladder.py $(VENV)/gdstk
	$(VENV)/bin/python layout/rudlo_ladder.py --out $@

layout-png: $(LAYOUT_GDS)
	klayout -zz -r layout/picture.py -rd gds=$(LAYOUT_GDS) -rd png=doc/layout.png \
	  -rd lyp=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp

clean:
	rm -rf $(BUILD) spec
