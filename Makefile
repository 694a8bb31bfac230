# ==============================================================================
#  Makefile  --  potter-upmix build, tests and sign-off
# ==============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/upmix.toml

.PHONY: all setup gmid gmid-check test chain model signoff plots layout layout-concurrent extracted headroom crossed soa mismatch mismatch-record clean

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
#  Layout
# ------------------------------------------------------------------------------
# The kit's PCells need KLayout's Python module, which only PYTHON_EXE has.
layout:
	@test -n "$(PYTHON_EXE)" || { echo "make layout: PYTHON_EXE is not set; it must name the Python with the klayout module" >&2; exit 1; }
	$(PYTHON_EXE) layout/upconverter.py build/gds/upconverter.gds

# Eight builds at once, each in its own copy, must all succeed. The kit's
# PCell library once made such builds collide in the temporary folder.
CONCURRENT ?= 8

layout-concurrent:
	@rm -rf build/concurrent
	@for copy in $$(seq 1 $(CONCURRENT)); do mkdir -p build/concurrent/$$copy && cp -r Makefile layout build/concurrent/$$copy/; done
	@for copy in $$(seq 1 $(CONCURRENT)); do \
	    ( $(MAKE) --no-print-directory -C build/concurrent/$$copy layout > build/concurrent/$$copy.log 2>&1; \
	      echo $$? > build/concurrent/$$copy.status ) & \
	done; wait
	@passed=0; for copy in $$(seq 1 $(CONCURRENT)); do \
	    if [ "$$(cat build/concurrent/$$copy.status)" = 0 ] && [ -s build/concurrent/$$copy/build/gds/upconverter.gds ]; then \
	        passed=$$((passed + 1)); else echo "layout build $$copy failed:"; tail -n 5 build/concurrent/$$copy.log; fi; \
	done; echo "layout-concurrent: $$passed of $(CONCURRENT) builds succeeded"; [ $$passed -eq $(CONCURRENT) ]

# Magic writes every finger as a device of its own, which doubles the chain's
# run time, so the benches simulate the extraction with its fingers merged.
extracted: layout
	$(SIGNOFF) extract signoff/upconverter.toml upconverter
	$(PYTHON) -m potter_upmix.netlist build/extracted/upconverter.spice build/extracted/upconverter.merged.spice

# ------------------------------------------------------------------------------
#  Tests and benches
# ------------------------------------------------------------------------------
test: setup
	$(PYTHON) -m pytest -q tests

chain: setup extracted
	$(SIGNOFF) sim $(CONFIG) chain --corner tt

model: setup extracted
	$(SIGNOFF) sim $(CONFIG) model --corner tt --samples 3 -j 3 --out build/model

signoff: extracted
	$(SIGNOFF) run $(CONFIG)

# ------------------------------------------------------------------------------
#  Runs beyond CI, recorded in doc/
# ------------------------------------------------------------------------------
CROSSED_CORNERS := sf_hot,fs_cold,ff_hot_low,ss_cold_high,tt_hot,ss_hot_bcs,ff_cold_wcs
CROSSED_BENCHES := ringdown detector cmfb core chain ripple screen \
                   ringdown_900 detector_900 cmfb_900 chain_900 ripple_900 screen_900 band_settle
# The LO-level corners set lo_amplitude, which would override the LO-quiet
# benches' own zero, so only the benches that run the LOs are run there.
LO_CORNERS      := ff_cold_wcs_lo8,tt_lo5
LO_BENCHES      := cmfb core chain ripple screen cmfb_900 chain_900 ripple_900 screen_900
JOBS            ?= $(shell nproc)
MISMATCH_SIM     = $(SIGNOFF) sim $(CONFIG) $(1) --corner tt,ss_hot --samples 30 -j $(JOBS) --out build/mismatch/$(1)

headroom: extracted
	$(SIGNOFF) sim $(CONFIG) headroom --corner ss_cold,ss_hot --schematic -j 2 --out build/headroom

crossed: extracted
	$(SIGNOFF) sim signoff/crossed/crossed.toml $(CROSSED_BENCHES) --corner $(CROSSED_CORNERS) --samples 0 -j $(JOBS) --out build/crossed; \
	    status=$$?; $(SIGNOFF) sim signoff/crossed/crossed.toml $(LO_BENCHES) --corner $(LO_CORNERS) --samples 0 -j $(JOBS) --out build/crossed_lo && exit $$status

# Both bands at the crossing with the largest drain swing and the top LO
# level, with the kit's 1.6 V check on. Fails if any device is flagged
# through the transient, and prints every block's largest pair voltage.
SOA_RUNS := build/soa/spec/chain/ff_cold_wcs_lo8 build/soa/spec/chain_900/ff_cold_wcs_lo8

soa: extracted
	$(SIGNOFF) sim signoff/crossed/soa.toml chain chain_900 --corner ff_cold_wcs_lo8 --samples 0 -j 2 --out build/soa; \
	    status=$$?; $(PYTHON) -m potter_upmix.soa $(SOA_RUNS) && exit $$status

# One record a band. A failed run is written into its record, never dropped.
# PREVIOUS may name an earlier record of the same bench to compare with,
# e.g. PREVIOUS=build/mismatch/previous.rst after
# git show 49a5eac:doc/mismatch.rst > build/mismatch/previous.rst, the commit
# that holds the record of commit d266673.
mismatch: extracted
	$(MAKE) --no-print-directory mismatch-record BENCH=chain RECORD=doc/mismatch.rst
	$(MAKE) --no-print-directory mismatch-record BENCH=chain_900 RECORD=doc/mismatch_900.rst

mismatch-record:
	@mkdir -p build/mismatch
	@echo "commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD || echo ', with uncommitted changes')" > build/mismatch/$(BENCH).log
	@echo '$$ $(call MISMATCH_SIM,$(BENCH))' >> build/mismatch/$(BENCH).log
	-$(call MISMATCH_SIM,$(BENCH)) >> build/mismatch/$(BENCH).log 2>&1; echo $$? > build/mismatch/$(BENCH).status
	$(PYTHON) -m potter_upmix.mismatch build/mismatch/$(BENCH) build/mismatch/$(BENCH).log $$(cat build/mismatch/$(BENCH).status) $(RECORD) $(BENCH) $(PREVIOUS)

# RUN is the spec folder of one signoff run and LABEL names that run in every
# title, e.g. make plots RUN=build/signoff/upmix/spec LABEL="CI run of commit e73dd6c".
# MISMATCH may name doc/mismatch.rst instead of the folder of make mismatch.
MISMATCH ?= build/mismatch/chain

plots:
	@test -n "$(RUN)" -a -n "$(LABEL)" || { echo "make plots: give RUN=<signoff spec folder> and LABEL=<the run that made it>" >&2; exit 1; }
	$(MAKE) --no-print-directory layout
	klayout -zz -r layout/upconverter_png.py -rd gds=build/gds/upconverter.gds -rd png=doc/plots/upconverter_layout.png
	$(PYTHON) -m potter_upmix.plots "$(RUN)" "$(LABEL)" doc/plots --mismatch "$(MISMATCH)"

clean:
	rm -rf build
