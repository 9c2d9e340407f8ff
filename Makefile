# beckon-lux

VENV := build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIG := signoff/beckon_lux.toml
CORNER := tt_1p20V_27C
PYTHON_EXE ?= /opt/eda/bin/python3
RECORDS := intensity static noise vpr ac spread model units large-step
RECORD_TARGETS := $(addprefix record-,$(RECORDS))

.PHONY: all venv gmid sim bench flash crossings records $(RECORD_TARGETS) curves layout layout-png rules density parasitics pytest signoff datasheet test clean

all: test

# set up the Python environment
$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

venv: $(VENV)/.done

# remake the gm/ID tables
gmid: venv
	$(PYTHON) gmid/gmid.py

# run the main job: the step bench at the typical corner
sim: venv
	signoff sim $(CONFIG) step_1n --corner $(CORNER) --samples 0

# run one bench at one corner: make bench BENCH=ac_1n CORNER=ss_1p14V_0C
bench: venv
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

# run the flash-recovery bench, which no row uses, at every corner
flash: venv
	for corner in tt_1p20V_27C ss_1p14V_0C ss_1p14V_70C ff_1p32V_70C; do \
		signoff sim $(CONFIG) flash --corner $$corner --samples 0 || exit 1; \
	done

# run each block's shortest bench at the crossings of the ranges, outside sign-off
crossings: venv
	$(PYTHON) crossings/run.py

# run the long records into doc/records, outside sign-off
$(RECORD_TARGETS): record-%: layout
	$(PYTHON) records/run.py $*

records: layout
	$(PYTHON) records/run.py $(RECORDS)

# draw the curves in doc/img from the records alone
curves: venv
	$(PYTHON) records/curves.py

# draw the four receptor cores: device cells from the kit's PCells, then placement and wiring
layout: venv
	mkdir -p build/layout
	$(PYTHON_EXE) layout/pcells.py
	$(PYTHON) layout/core4.py

# render the picture of the drawn cores for the documents
layout-png: layout
	$(PYTHON_EXE) layout/render.py doc/core4_layout.png

# measure the LU.b and wide-line spacing margins of the drawn cores
rules: layout
	$(PYTHON) layout/rules.py build/layout/core4.gds core4

# print the metal coverage of the drawn cores against the kit's global density window
density: layout
	$(PYTHON) layout/density.py build/layout/core4.gds core4

# extract the drawn cores and print the capacitance on every vf and vo
parasitics: layout
	signoff extract signoff/core4.toml core4
	$(PYTHON) layout/parasitics.py build/extracted/core4.spice

# redraw the curves from the records, then write the datasheet's tables and the README's results from the
# last sign-off run, which it does not repeat; core4.py runs a second time so that the size line it prints can be kept
datasheet: layout curves
	mkdir -p build/datasheet
	$(PYTHON) layout/core4.py > build/datasheet/layout.txt
	$(PYTHON) layout/rules.py build/layout/core4.gds core4 > build/datasheet/rules.txt
	signoff extract signoff/core4.toml core4
	$(PYTHON) layout/parasitics.py build/extracted/core4.spice > build/datasheet/parasitics.txt
	$(PYTHON) doc/datasheet.py

pytest: venv
	$(PYTHON) -m pytest -v tests

# run the sign-off of the models and of the drawn cores, and fail if either fails
signoff: layout
	status=0; \
	for config in signoff/beckon_lux.toml signoff/core4.toml; do \
		signoff run $$config || status=1; \
	done; \
	exit $$status

test: pytest signoff rules parasitics
	@echo "pending rows (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
