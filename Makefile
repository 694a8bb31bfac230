# ==============================================================================
#  Makefile  --  potter-upmix build, tests and sign-off
# ==============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/upmix.toml

.PHONY: all setup gmid gmid-check test chain signoff plots clean

all: gmid-check test

# ------------------------------------------------------------------------------
#  Set-up and generated tables
# ------------------------------------------------------------------------------
setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt

gmid:
	$(PYTHON) -m potter_upmix.gmid gmid

build/gmid/nmos_lv.txt build/gmid/pmos_lv.txt:
	$(PYTHON) -m potter_upmix.gmid build/gmid

gmid-check: build/gmid/nmos_lv.txt
	diff -q gmid/nmos_lv.txt build/gmid/nmos_lv.txt
	diff -q gmid/pmos_lv.txt build/gmid/pmos_lv.txt

# ------------------------------------------------------------------------------
#  Tests and benches
# ------------------------------------------------------------------------------
test: setup
	$(PYTHON) -m pytest -q tests

chain: setup
	$(SIGNOFF) sim $(CONFIG) chain --corner tt

signoff:
	$(SIGNOFF) run $(CONFIG)

plots:
	$(PYTHON) -m potter_upmix.plots doc/plots

clean:
	rm -rf build
