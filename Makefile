# Rudlo: build, simulate and sign off

PYTHON ?= python3
BUILD := build
VENV := $(BUILD)/venv
LAYOUT_GDS := $(BUILD)/layout/rudlo_ladder.gds
CONFIGS := $(wildcard signoff/*.toml)
CORNER ?= tt

# command benches call python3, which must be the project's own
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all layout layout-png trim test pytest signoff sim gmid flow cosim spread-unregulated search-no-tone crossings search-mismatch filter-mismatch trim-range-attempt search-offset detect-readback im3-split cell-swing cell-knob knob-centring cell-knob-split gain-law im3-gain-codes gain-drift supply-ripple supply-ripple-scaled gain-reg-fast-loop threshold-sensitivity testpath clean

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

pytest: $(VENV)/ready $(VENV)/gdstk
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

# The trim logic through the stock OpenROAD flow on sky130_fd_sc_hd, in build/flow.
flow:
	flow/run.sh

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

# The filter under 8 mismatch samples at the slow and fast corners, where the cutoff range ends.
MISMATCH_CORNERS := ss_1v71_0c ff_1v89_0c
filter-mismatch: $(VENV)/ready $(LAYOUT_GDS)
	status=0; for corner in $(MISMATCH_CORNERS); do \
	  signoff sim signoff/rudlo.toml filter --corner $$corner --samples 8 -j 4 \
	    --out $(BUILD)/filter-mismatch/$$corner || status=1; \
	done; exit $$status

# The filter at the four corners on a copy with studies/trim_range_attempt.patch, whose range spans
# the corner spread (doc/notes/trim_range_spread.md). The copy draws its own ladder.
TRIM_RANGE := $(BUILD)/trim-range-attempt
trim-range-attempt: $(VENV)/ready $(VENV)/gdstk
	rm -rf $(TRIM_RANGE) && mkdir -p $(TRIM_RANGE)/copy
	tar -c --exclude=./build . | tar -x -C $(TRIM_RANGE)/copy
	cd $(TRIM_RANGE)/copy && patch -p1 --quiet < studies/trim_range_attempt.patch
	cd $(TRIM_RANGE)/copy && $(abspath $(VENV))/bin/python layout/rudlo_ladder.py --out build/layout/rudlo_ladder.gds
	cd $(TRIM_RANGE)/copy && signoff sim signoff/rudlo.toml filter --corner tt,ss_1v71_85c,ss_1v71_0c,ff_1v89_0c \
	  --samples 0 -j 4 --out $(abspath $(TRIM_RANGE))/filter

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

# IM3 by source at two corners, each study on a patched copy (studies/im3_*.patch): the ladder with
# an ideal input transconductor, the input cell alone into held outputs, vddx tied to vdda, the
# ideal input with vddx tied to vdda, and the ladder on ripple-free copies of vdda and vddx, both
# or one at a time. The studies patch the ladder's schematic, so they and the
# baseline they are read against simulate it (--schematic), and each study holds the codes that the
# unpatched schematic trimmed to. The extracted baseline ties the split to the signed-off netlist.
# A run fails only when it prints no IM3, because the im3 rows are missed in every copy.
# make -j2 runs the corners side by side.
IM3_SPLIT := $(BUILD)/im3-split
IM3_SPLIT_CORNERS := tt ss_1v71_0c
IM3_STUDIES := ideal_input input_cell vddx_vdda ideal_input_vddx_vdda quiet_rails quiet_vdda quiet_vddx

im3-split: $(addprefix im3-split-,$(IM3_SPLIT_CORNERS))

im3-split-%: $(VENV)/ready $(LAYOUT_GDS)
	rm -rf $(IM3_SPLIT)/$* && mkdir -p $(IM3_SPLIT)/$*
	status=0; out=$(abspath $(IM3_SPLIT)/$*); \
	for study in baseline $(IM3_STUDIES); do \
	  copy=$$out/$$study; mkdir -p $$copy/build/layout; \
	  tar -c --exclude=./build . | tar -x -C $$copy; \
	  cp $(LAYOUT_GDS) $$copy/build/layout/; \
	done; \
	(cd $$out/baseline && signoff sim signoff/rudlo.toml im3 --corner $* --samples 0 \
	  --out $$out/extracted_run > $$out/extracted.txt 2>&1); \
	(cd $$out/baseline && signoff sim signoff/rudlo.toml im3 --corner $* --samples 0 --schematic \
	  --out $$out/schematic_run > $$out/schematic.txt 2>&1); \
	code=$$(sed -n 's/^im3 .* code_trimmed=\([0-9]*\).*/\1/p' $$out/schematic.txt); \
	gcode=$$(sed -n 's/^im3 .* gain_code_trimmed=\([0-9]*\).*/\1/p' $$out/schematic.txt); \
	if [ -z "$$code" ] || [ -z "$$gcode" ]; then cat $$out/schematic.txt; exit 1; fi; \
	for study in $(IM3_STUDIES); do \
	  (cd $$out/$$study && patch -p1 --quiet < studies/im3_$$study.patch) || exit 1; \
	  (cd $$out/$$study && RUDLO_IM3_CODE=$$code RUDLO_IM3_GCODE=$$gcode \
	    signoff sim signoff/rudlo.toml im3 --corner $* --samples 0 --schematic \
	    --out $$out/$${study}_run > $$out/$$study.txt 2>&1); \
	done; \
	for run in extracted schematic $(IM3_STUDIES); do \
	  grep -q "^im3 .*im3_dbc=" $$out/$$run.txt || { cat $$out/$$run.txt; status=1; }; \
	done; \
	grep -H "^im3 " $$out/*.txt; exit $$status

# IM3 at tt at gain codes 16 and 16 +- 4, which spans 3 sigma of the cell's Go/Gm under mismatch
# (1.4% at about 0.37% a code), each on a copy patched with studies/im3_gain_code.patch.
IM3_GAIN_CODES := $(BUILD)/im3-gain-codes
IM3_GAIN_CODE_LIST := 12 16 20

im3-gain-codes: $(addprefix im3-gain-code-,$(IM3_GAIN_CODE_LIST))

im3-gain-code-%: $(VENV)/ready $(LAYOUT_GDS)
	rm -rf $(IM3_GAIN_CODES)/$* && mkdir -p $(IM3_GAIN_CODES)/$*/copy/build/layout
	out=$(abspath $(IM3_GAIN_CODES)/$*); \
	tar -c --exclude=./build . | tar -x -C $$out/copy; \
	cp $(LAYOUT_GDS) $$out/copy/build/layout/; \
	(cd $$out/copy && patch -p1 --quiet < studies/im3_gain_code.patch) || exit 1; \
	(cd $$out/copy && RUDLO_IM3_GCODE=$* signoff sim signoff/rudlo.toml im3 --corner tt --samples 0 \
	  --out $$out/run > $$out/im3.txt 2>&1); \
	grep "^im3 .*im3_dbc=" $$out/im3.txt || { cat $$out/im3.txt; exit 1; }

# DC gain at 0, 27 and 85 C with the gain code that the part trims to at 27 C, at tt, ss and ff at
# both supplies (studies/gain_drift.toml).
GAIN_DRIFT_CORNERS := tt_1v71_27c,tt_1v89_27c,ss_1v71_27c,ss_1v89_27c,ff_1v71_27c,ff_1v89_27c

gain-drift: $(VENV)/ready $(LAYOUT_GDS)
	signoff sim studies/gain_drift.toml gain_drift --corner $(GAIN_DRIFT_CORNERS) --samples 0 -j 2 \
	  --out $(BUILD)/gain-drift

# One cell at the node swings of the search's two phases (studies/cell_swing.toml), one corner a run.
CELL_SWING := $(BUILD)/cell-swing
CELL_SWING_CORNERS := tt ss_1v71_85c ss_1v71_0c ff_1v89_0c

cell-swing: $(addprefix cell-swing-,$(CELL_SWING_CORNERS))

cell-swing-%: $(VENV)/ready $(LAYOUT_GDS)
	signoff sim studies/cell_swing.toml cell_swing --corner $* --samples 0 --out $(CELL_SWING)/$*

# Go/Gm of one cell against vddx - vdda at two cross-coupled ratios, and the first sizing of the
# ratio and gain step from the gm/ID tables and the cell swing runs. Both size the cell before its
# cross-coupled pfets were split between vdda and vddx, and cell-knob stops on the split cell.
CELL_KNOB := $(BUILD)/cell-knob

cell-knob: $(addprefix cell-knob-,$(CELL_SWING_CORNERS))

cell-knob-%: $(VENV)/ready $(LAYOUT_GDS)
	signoff sim studies/cell_swing.toml cell_knob --corner $* --samples 0 --out $(CELL_KNOB)/$*

knob-centring: gmid cell-swing
	$(VENV)/bin/python studies/knob_centring.py --gmid $(BUILD)/gmid \
	  $(foreach corner,$(CELL_SWING_CORNERS),$(corner)=$(CELL_SWING)/$(corner)/spec/cell_swing/$(corner)/command.log)

# Go/Gm of one schematic cell against vddx - vdda with part of the cross-coupled pfets on vddx, and
# the gain string's law from it (tools/gain_string.py holds the law that gain-law prints).
CELL_KNOB_SPLIT := $(BUILD)/cell-knob-split

cell-knob-split: $(addprefix cell-knob-split-,$(CELL_SWING_CORNERS))

cell-knob-split-%: $(VENV)/ready $(LAYOUT_GDS)
	signoff sim studies/cell_swing.toml cell_knob_split --corner $* --samples 0 --out $(CELL_KNOB_SPLIT)/$*

gain-law: cell-knob-split
	$(VENV)/bin/python studies/gain_law.py \
	  $(foreach corner,tt ss_1v71_0c ss_1v71_85c ff_1v89_0c,$(CELL_KNOB_SPLIT)/$(corner)/spec/cell_knob_split/$(corner)/command.log)

# Output impedance of vdda and vddx, the ladder's supply current and the ripple in the IM3 transient
# (studies/supply_ripple.toml), one corner a run.
SUPPLY_RIPPLE := $(BUILD)/supply-ripple
SUPPLY_RIPPLE_CORNERS := tt ss_1v71_0c

supply-ripple: $(addprefix supply-ripple-,$(SUPPLY_RIPPLE_CORNERS))

supply-ripple-%: $(VENV)/ready $(LAYOUT_GDS)
	signoff sim studies/supply_ripple.toml supply_ripple --corner $* --samples 0 --out $(SUPPLY_RIPPLE)/$*

# IM3 with the ladder on copies of vdda and vddx whose ripple is scaled (studies/supply_ripple_scaled.patch),
# at the codes that the unpatched circuit trimmed to, on the extracted ladder. Scale pairs are
# vdda,knob. A run fails only when it prints no IM3.
RIPPLE_SCALED := $(BUILD)/supply-ripple-scaled
RIPPLE_SCALES := 0,0 1,0 0,1 1,1

supply-ripple-scaled: $(addprefix supply-ripple-scaled-,$(SUPPLY_RIPPLE_CORNERS))

supply-ripple-scaled-%: $(VENV)/ready $(LAYOUT_GDS)
	rm -rf $(RIPPLE_SCALED)/$* && mkdir -p $(RIPPLE_SCALED)/$*/copy/build/layout
	out=$(abspath $(RIPPLE_SCALED)/$*); \
	tar -c --exclude=./build . | tar -x -C $$out/copy; cp $(LAYOUT_GDS) $$out/copy/build/layout/; \
	signoff sim signoff/rudlo.toml im3 --corner $* --samples 0 --out $$out/baseline_run > $$out/baseline.txt 2>&1; \
	code=$$(sed -n 's/^im3 .* code_trimmed=\([0-9]*\).*/\1/p' $$out/baseline.txt); \
	gcode=$$(sed -n 's/^im3 .* gain_code_trimmed=\([0-9]*\).*/\1/p' $$out/baseline.txt); \
	if [ -z "$$code" ] || [ -z "$$gcode" ]; then cat $$out/baseline.txt; exit 1; fi; \
	(cd $$out/copy && patch -p1 --quiet < studies/supply_ripple_scaled.patch) || exit 1; \
	status=0; for scales in $(RIPPLE_SCALES); do \
	  run=scaled_$$(echo $$scales | tr , _); \
	  (cd $$out/copy && RUDLO_IM3_CODE=$$code RUDLO_IM3_GCODE=$$gcode \
	    RUDLO_RIPPLE_VDDA=$${scales%,*} RUDLO_RIPPLE_KNOB=$${scales#*,} \
	    signoff sim signoff/rudlo.toml im3 --corner $* --samples 0 --out $$out/$${run}_run > $$out/$$run.txt 2>&1); \
	  grep -q "^im3 .*im3_dbc=" $$out/$$run.txt || { cat $$out/$$run.txt; status=1; }; \
	done; \
	grep -H "^im3 " $$out/*.txt; exit $$status

# The gain regulator with a faster loop (studies/gain_reg_fast_loop.patch) on a copy: the supply
# ripple study, then the stability and start-up benches, one corner a run.
FAST_LOOP := $(BUILD)/gain-reg-fast-loop

gain-reg-fast-loop: $(addprefix gain-reg-fast-loop-,$(SUPPLY_RIPPLE_CORNERS))

gain-reg-fast-loop-%: $(VENV)/ready $(LAYOUT_GDS)
	rm -rf $(FAST_LOOP)/$* && mkdir -p $(FAST_LOOP)/$*/copy/build/layout
	out=$(abspath $(FAST_LOOP)/$*); \
	tar -c --exclude=./build . | tar -x -C $$out/copy; cp $(LAYOUT_GDS) $$out/copy/build/layout/; \
	cd $$out/copy && patch -p1 --quiet < studies/gain_reg_fast_loop.patch && \
	signoff sim studies/supply_ripple.toml supply_ripple --corner $* --samples 0 --out $$out/supply_ripple && \
	signoff sim signoff/rudlo.toml stability --corner $* --samples 0 --out $$out/stability && \
	signoff sim signoff/rudlo.toml startup --corner $* --samples 0 --out $$out/startup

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
