PYTHON ?= python3
VENV := build/venv
CONFIG := signoff/filter.toml
BENCH ?= response
CORNER ?= tt
SWEEPS ?= drift
PLOTS ?= drift trim noise responses

export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv test signoff sim macro-trim filter4 stepcheck noise-split clean layout lef antenna layout-png crossings crossings-schematic datasheet datasheet-plots

all: test signoff

venv: $(VENV)/done

$(VENV)/done:
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check numpy pytest
	touch $@

test: venv
	$(VENV)/bin/python -m pytest -q tests

signoff: venv layout
	signoff run $(CONFIG)
	signoff run signoff/amp.toml
	signoff run signoff/bias.toml
	signoff run signoff/bias4.toml
	signoff run signoff/capbank.toml
	signoff run signoff/resistors.toml
	signoff run signoff/resistors_a.toml
	signoff run signoff/resistors_b.toml
	signoff run signoff/macro.toml
	signoff run signoff/filter4.toml

sim: venv layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf build

# closed-loop step at OTA1's output pins, outside the sign-off rows
stepcheck: venv
	signoff sim $(CONFIG) stepcheck --corner tt

# output noise by device group at 85 C, with the amp's schematic so that its devices keep their names
noise-split: venv
	signoff sim $(CONFIG) noise_split --corner $(CORNER) --schematic --at temp=85 --out build/noise-split/$(CORNER)
	column -t -s, build/noise-split/$(CORNER)/spec/noise_split/*/noise_split.csv

# drawn blocks from their magic scripts, and pictures of them
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/amp.gds build/layout/bias.gds build/layout/capbank.gds build/layout/resistors.gds build/layout/filter.gds build/lef/filter.lef \
	build/layout/bias4.gds build/layout/resistors_a.gds build/layout/resistors_b.gds

# the macro places the leaves' gds
build/layout/filter.gds: build/layout/amp.gds build/layout/bias.gds build/layout/capbank.gds build/layout/resistors.gds spice/network.spice

# the fourth order's rows and bias tree are drawn by the second order's scripts from their own netlists
build/layout/resistors_a.gds build/layout/resistors_b.gds: layout/resistors.tcl
build/layout/bias4.gds: layout/bias.tcl

# magic exits 0 when the script fails, so the gds must be new
build/layout/%.gds: layout/%.tcl layout/common.tcl spice/%.spice
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/$*.tcl </dev/null >build/layout/$*.log 2>&1
	test -f $@

# the macro's abstract: magic hides all but the pins, and the pins take back the metal it leaves bare
lef: build/lef/filter.lef

build/lef/filter.lef: build/layout/filter.gds layout/lef.tcl layout/lef_pins.py
	mkdir -p build/lef
	rm -f $@ build/lef/filter_hidden.lef
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/lef.tcl </dev/null >build/lef/filter.log 2>&1
	$${PYTHON_EXE:-python3} layout/lef_pins.py build/layout/filter.gds build/lef/filter_hidden.lef $@

# antenna check of the macro with the kit's rules, which signoff leaves out; fails on any violation
antenna: build/layout/filter.gds
	rm -rf build/antenna
	mkdir -p build/antenna
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/antenna.tcl </dev/null >build/antenna/filter.log 2>&1
	grep -q 'antennacheck finished' build/antenna/filter.log
	cat build/antenna/filter.rpt
	grep -q '^0 violations' build/antenna/filter.rpt

layout-png: build/layout/amp.gds build/layout/bias.gds build/layout/capbank.gds build/layout/resistors.gds build/layout/filter.gds
	for cell in amp bias capbank resistors; do $${PYTHON_EXE:-python3} layout/amp_png.py build/layout/$$cell.gds doc/$${cell}_layout.png || exit 1; done
	$${PYTHON_EXE:-python3} layout/amp_png.py build/layout/filter.gds doc/filter_layout.png --pins

# trim search on the flat macro at the corners that ci leaves out for time
macro-trim: venv layout
	signoff sim signoff/macro.toml trim --corner ss,ff,ss_lowrc,ff_highrc --out build/macro-trim

# the fourth order's sign-off alone
filter4: venv layout
	signoff run signoff/filter4.toml

# shortest bench of each block at the crossings of the ranges, outside CI
crossings: venv layout
	benches/crossings.sh

crossings-schematic: venv
	benches/crossings.sh --schematic

# transistor sweeps of the datasheet into doc/data, and its plots from those files, outside CI
datasheet: venv layout
	$(VENV)/bin/python datasheet/sweep.py $(SWEEPS)

$(VENV)/plots: $(VENV)/done
	$(VENV)/bin/pip install --quiet --disable-pip-version-check matplotlib
	touch $@

datasheet-plots: $(VENV)/plots
	$(VENV)/bin/python datasheet/plots.py $(PLOTS)
