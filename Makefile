PYTHON ?= python3
VENV := build/venv
CONFIG := signoff/filter.toml
BENCH ?= response
CORNER ?= tt

export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv test signoff sim stepcheck clean

all: test signoff

venv: $(VENV)/done

$(VENV)/done:
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check numpy pytest
	touch $@

test: venv
	$(VENV)/bin/python -m pytest -q tests

signoff: venv
	signoff run $(CONFIG)

sim: venv
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf build

# closed-loop step at OTA1's output pins, outside the sign-off rows
stepcheck: venv
	signoff sim $(CONFIG) stepcheck --corner tt
