# pisublib: thin job control. `make` runs the main job on its defaults; `make test` the tests.
PYTHON ?= .venv/bin/python
BUILD  ?= build
JOBS   ?= $(shell nproc)
LIBS   := sg13g2_pisublib_tt_1p20V_25C sg13g2_pisublib_tt_0p30V_25C
MERGED := $(foreach l,$(LIBS),$(BUILD)/lib/$(l).lib)

.PHONY: all setup characterise libs checks report samples test clean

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

# make merges the split files: header, cells in library order, closing brace
$(BUILD)/lib/%.lib: $(BUILD)/characterised.stamp
	cat $(BUILD)/lib/$*/*.lib > $@.tmp
	mv $@.tmp $@

libs: $(MERGED)

checks: libs
	$(PYTHON) -m pisublib.cli check --build $(BUILD) --jobs $(JOBS)

report: checks
	$(PYTHON) -m pisublib.cli report --build $(BUILD) --out $(BUILD)/reports/spine.md --command-line "make"

# the committed outputs: small Liberty samples and the short report of the last `make`
samples: report
	cp $(MERGED) samples/
	cp $(BUILD)/reports/spine.md reports/spine.md

# the README's test command: the gates on the written libraries, then the test suite
test: checks
	$(PYTHON) -m pytest -q -p no:cacheprovider

clean:
	rm -rf $(BUILD)
