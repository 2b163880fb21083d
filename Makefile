# pisublib: thin job control. `make` runs the main job on its defaults; `make test` the tests.
PYTHON ?= .venv/bin/python
BUILD  ?= build
JOBS   ?= $(shell nproc)
# the libraries the main job writes (src/pisublib/libraries.py WRITTEN; a test holds the two equal):
# from the kit's plain netlist at 1.20 and 0.30 V; from the Magic-extracted netlist at the same two
# supplies and at two more of the kit's shipped points (typical 1.50 V, fast 1.32 V -40 C; the slow
# 1.08 V 125 C library is left out: its timed paths miss, UNMET.md)
LIBS   := sg13g2_pisublib_tt_1p20V_25C sg13g2_pisublib_tt_0p30V_25C
XLIBS  := sg13g2_pisublib_extracted_tt_1p20V_25C sg13g2_pisublib_extracted_tt_0p30V_25C
CORNER_LIBS := sg13g2_pisublib_extracted_tt_1p50V_25C sg13g2_pisublib_extracted_ff_1p32V_m40C
MERGED := $(foreach l,$(LIBS) $(XLIBS) $(CORNER_LIBS),$(BUILD)/lib/$(l).lib)
# the committed samples: the plain libraries, the extracted 1.20 V one and one other corner
SAMPLE_LIBS := $(foreach l,$(LIBS) sg13g2_pisublib_extracted_tt_1p20V_25C sg13g2_pisublib_extracted_ff_1p32V_m40C,$(BUILD)/lib/$(l).lib)
# scale: the supplies it writes and the gate judges (src/pisublib/scale_job.py GATE_SUPPLIES; a test
# holds the two equal), the sample among them, and its inputs
SCALE_DIR      := $(BUILD)/scale
SCALE_SUPPLIES := 0.20 0.22 0.25 0.28
SCALE_SAMPLE   := sg13g2_pisublib_tt_0p25V_25C
SCALED := $(foreach v,$(SCALE_SUPPLIES),$(SCALE_DIR)/lib/sg13g2_pisublib_tt_$(subst .,p,$(v))V_25C.lib)
NOMINAL := $(BUILD)/lib/sg13g2_pisublib_tt_1p20V_25C.lib
REFERENCE := $(BUILD)/lib/sg13g2_pisublib_tt_0p30V_25C.lib
PARAMS  := $(BUILD)/extract/subthreshold_mos_tt_25C.json

.PHONY: all setup characterise extract extracted-netlists libs scaled variability checks report samples test bench clean

# The split files of folder $(1) (a header, one file a cell, a footer), joined in C-locale name
# order into $(2), written beside it first so that a failed join leaves no half-written library.
define join_split
LC_ALL=C find $(1) -maxdepth 1 -type f -name '*.lib' | LC_ALL=C sort | tr '\n' '\0' | xargs -0 -r cat > $(2).tmp
mv $(2).tmp $(2)
endef

all: report

setup: .venv/.installed

.venv/.installed: pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install -q --upgrade pip
	.venv/bin/pip install -q -e '.[test]'
	touch $@

# ngspice runs; writes the split Liberty (a header and one file a cell) under $(BUILD)/lib/<library>/
$(BUILD)/characterised.stamp: .venv/.installed $(shell find src -name '*.py' -o -name '*.j2')
	$(PYTHON) -m pisublib.cli characterise --build $(BUILD) --jobs $(JOBS)
	touch $@

characterise: $(BUILD)/characterised.stamp

# the device extractor: ngspice sweeps and fits of sg13_lv_nmos and sg13_lv_pmos at five corners,
# one parameter file a corner under $(BUILD)/extract/
$(BUILD)/extracted.stamp: .venv/.installed $(shell find src -name '*.py' -o -name '*.j2')
	$(PYTHON) -m pisublib.cli extract --out $(BUILD)/extract --work $(BUILD)/extract/runs --jobs $(JOBS)
	touch $@

extract: $(BUILD)/extracted.stamp

# the extracted netlists: Magic extracts each characterised cell from the kit's GDS with its parasitic
# capacitances; the cells that pass the layout check against the kit netlist are written, with the
# kit's names and port order, into one netlist, beside the record extracted.json; the extracted
# libraries are characterised from it. A cell that fails makes the command exit 1: the netlist is then removed, so
# that make does not take a netlist without that cell as up to date.
EXTRACTED_NETLIST := $(BUILD)/extracted/sg13g2_stdcell_extracted.spice
$(EXTRACTED_NETLIST): .venv/.installed $(shell find src -name '*.py' -o -name '*.j2')
	$(PYTHON) -m pisublib.cli extract-netlists --out $(BUILD)/extracted --work $(BUILD)/extracted/runs \
	    --jobs $(JOBS) || { rm -f $@; exit 1; }

extracted-netlists: $(EXTRACTED_NETLIST)

# the extracted netlist beside the plain libraries, at 1.20 and 0.30 V, and at the kit's other shipped
# points (each its own corner, temperature and header). At 0.30 V it refines its own grid; at the
# shipped points it takes the plain 1.20 V library's refined grid (--grids-from: the shipped index
# values are the same at every point), which keeps CI inside its hour (there the final sweep costs
# about half of a refinement; at 0.30 V nearly as much, so it refines). Each library's own load
# floors are inserted, its own leave-out check runs, and the unseen-points gate judges each.
PLAIN_NOMINAL_RECORD := $(BUILD)/results/sg13g2_pisublib_tt_1p20V_25C.json
XCHAR := $(PYTHON) -m pisublib.cli characterise --build $(BUILD) --jobs $(JOBS) --netlist $(EXTRACTED_NETLIST) \
         --netlist-kind extracted
$(BUILD)/characterised_extracted.stamp: $(EXTRACTED_NETLIST) $(BUILD)/characterised.stamp
	$(XCHAR) --supply 1.20 --grids-from $(PLAIN_NOMINAL_RECORD)
	$(XCHAR) --supply 0.30
	touch $@

$(BUILD)/characterised_corners.stamp: $(EXTRACTED_NETLIST) $(BUILD)/characterised.stamp
	$(XCHAR) --corner mos_tt --temperature 25 --supply 1.50 --grids-from $(PLAIN_NOMINAL_RECORD)
	$(XCHAR) --corner mos_ff --temperature -40 --supply 1.32 --grids-from $(PLAIN_NOMINAL_RECORD)
	touch $@

# make merges the split files: header, cells in library order, closing brace
$(foreach l,$(LIBS),$(BUILD)/lib/$(l).lib): $(BUILD)/lib/%.lib: $(BUILD)/characterised.stamp
	$(call join_split,$(BUILD)/lib/$*,$@)

$(foreach l,$(XLIBS),$(BUILD)/lib/$(l).lib): $(BUILD)/lib/%.lib: $(BUILD)/characterised_extracted.stamp
	$(call join_split,$(BUILD)/lib/$*,$@)

$(foreach l,$(CORNER_LIBS),$(BUILD)/lib/$(l).lib): $(BUILD)/lib/%.lib: $(BUILD)/characterised_corners.stamp
	$(call join_split,$(BUILD)/lib/$*,$@)

# `make DIR.lib` merges any split folder DIR, such as the output of subset, merge or edit
.SECONDEXPANSION:
%.lib: %/00_header.lib %/99_footer.lib $$(wildcard $$*/*.lib)
	$(call join_split,$*,$@)

libs: $(MERGED)

# scale's leave-out check: the node capacitances fitted on the 0.30 V library ($(SCALE_DIR)/node_fit.json),
# candidates at the check's own supplies, direct runs; the arcs that miss are left out
$(SCALE_DIR)/left_out.json: $(BUILD)/extracted.stamp $(NOMINAL) $(REFERENCE)
	$(PYTHON) -m pisublib.cli scale-check --build $(BUILD) --jobs $(JOBS)

# scale at the gate's supplies, split by cell under $(SCALE_DIR)/lib/<library>/
$(BUILD)/scaled.stamp: $(SCALE_DIR)/left_out.json
	$(PYTHON) -m pisublib.cli scale $(NOMINAL) --params $(PARAMS) --references $(REFERENCE) \
	    --fit $(SCALE_DIR)/node_fit.json --supply $(SCALE_SUPPLIES) --left-out $(SCALE_DIR)/left_out.json \
	    --out $(SCALE_DIR)/lib
	touch $@

$(SCALE_DIR)/lib/%.lib: $(BUILD)/scaled.stamp
	$(call join_split,$(SCALE_DIR)/lib/$*,$@)

scaled: $(SCALED)

# the variability study: 100 seeded samples of every device, ngspice and the node model at each input
# arc's two points at 0.30 and 0.25 V (build/variability/; pisublib check judges it)
VARIABILITY := $(BUILD)/variability/rows.json
$(VARIABILITY): $(BUILD)/scaled.stamp
	$(PYTHON) -m pisublib.cli variability --build $(BUILD) --jobs $(JOBS)

variability: $(VARIABILITY)

checks: libs extract scaled variability
	$(PYTHON) -m pisublib.cli check --build $(BUILD) --jobs $(JOBS)

report: checks
	$(PYTHON) -m pisublib.cli report --build $(BUILD) --out $(BUILD)/reports/spine.md --command-line "make"

# the committed outputs: small Liberty samples and the short report of the last `make`
samples: report bench
	$(PYTHON) -m pisublib.cli report --build $(BUILD) --out $(BUILD)/reports/spine.md --command-line "make samples"
	cp $(SAMPLE_LIBS) samples/
	cp $(SCALE_DIR)/lib/$(SCALE_SAMPLE).lib samples/
	mkdir -p samples/extract
	cp $(BUILD)/extract/subthreshold_*.json samples/extract/
	cp $(BUILD)/reports/spine.md reports/spine.md
	cp $(BUILD)/variability/variability.csv reports/variability.csv
	cp $(BUILD)/variability/contact_sheet_0p30V.png reports/variability_0p30V.png

# the README's test command: the gates on the written libraries, then the test suite on JOBS workers (pytest-xdist)
test: checks
	$(PYTHON) -m pytest -q -p no:cacheprovider -n $(JOBS) --durations=30

# the benchmarks: the characterise step's CPU share (from the record it writes); the Liberty reading
# benchmark: the project's reader, liberty-parser and OpenSTA on the six shipped corners, medians and
# ratios (a figure, not a pass/fail on speed); liberty-parser is an optional benchmark dependency
.venv/.bench-installed: .venv/.installed pyproject.toml
	.venv/bin/pip install -q -e '.[bench]'
	touch $@

bench: .venv/.bench-installed scaled variability
	$(PYTHON) bench/characterise_usage.py --usage $(BUILD)/results/characterise_usage.json --out $(BUILD)/reports/bench_usage.json
	$(PYTHON) bench/liberty_readers.py --out $(BUILD)/reports/bench.json --work $(BUILD)/bench/sta
	$(PYTHON) bench/scale_speed.py --build $(BUILD) --out $(BUILD)/reports/bench_scale.json --work $(BUILD)/bench/scale --jobs $(JOBS)
	OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 $(PYTHON) bench/variability_speed.py --build $(BUILD) --out $(BUILD)/reports/bench_variability.json

clean:
	rm -rf $(BUILD)
