# thawstack-pa: a 2.4 GHz class-AB driver power amplifier on IHP SG13G2.
# Every simulation goes through signoff (the project's sign-off tool, on PATH), which supplies the
# kit's models, the corner, the temperature and the leaf cells to the plain ngspice decks in bench/;
# the three core leaves come from their extracted layout (make extract).
# Runs leave their decks, logs and spec/table.md under build/signoff/.

CONFIG := signoff/thawstack.toml
SIM    := signoff sim $(CONFIG)
PYTHON ?= python3

include Makefile.netlist
include Makefile.core

.PHONY: typ corners stress model twotone datasheet check test lock help

help:
	@echo "make netlist   netlist the leaf cells (cells/*.sch) to netlist/*.spice with xschem"
	@echo "make typ       S-parameters and the power sweep of the whole amplifier at tt, 27 C, full power"
	@echo "make typ LP=1  the same in the low-power mode"
	@echo "make corners   every row at every corner point, with the 30-sample mismatch run (signoff run --only spec)"
	@echo "make stress    device peak voltages at 1.98 V, 3 dB past P1dB, every corner point (LP=1: low power)"
	@echo "make layout    draw the core leaves into build/layout/ with layout/core.tcl"
	@echo "make extract   extract them with Magic and reduce the netlists (layout/reduce_netlist.py)"
	@echo "make core      the layout, its extraction, and the benches on the extracted core at tt"
	@echo "make model     fit the behavioural model at tt, 27 C and print its spectra and figures"
	@echo "make twotone   the transistors' two-tone at tt, 27 C beside the model's IM3"
	@echo "make datasheet doc/datasheet.md and its plots from the last signoff run of $(CONFIG)"
	@echo "make check     the test command: netlist rebuild, layout and extraction, known-answer tests, signoff run"

# The mode: full power, the specification's, or the low-power mode with LP=1. A bench that runs in
# both modes has a low-power copy named _lowpower in $(CONFIG), so that a run of one mode's benches
# judges that mode's rows alone.
LP ?= 0
ifeq ($(filter 0 1,$(LP)),)
$(error LP is 0 (full power) or 1 (low power), not '$(LP)')
endif
MODE := $(if $(filter 1,$(LP)),_lowpower,)
FULL_POWER_ONLY = $(if $(MODE),$(error make $@ runs at full power only: the model is fitted at full power),)

# Every bench runs whatever its rows give; scripts/run_benches.py then lists the rows missed with
# their pending reasons, and fails only on a bench that could not run or a miss that is not pending.
RUN_BENCHES := $(PYTHON) scripts/run_benches.py --config $(CONFIG)

# The main job: small-signal and single-tone power sweep at the typical corner (extracted core).
typ: extract
	$(RUN_BENCHES) --out build/typ$(MODE) --corner tt --at temp=27 \
	  --show s21_db,k_min,op1db_dbm,pae_p1db_pct,pdc_out0dbm_mw sparam$(MODE) psweep$(MODE)

# Every row at every corner point that it names, with the mismatch samples: the sign-off's spec
# check alone (SIGNOFF PARTIAL), into build/signoff/thawstack, where make datasheet reads it.
corners: extract
	signoff run $(CONFIG) --only spec

stress: extract
	$(RUN_BENCHES) --out build/stress$(MODE) stress$(MODE)

# The behavioural model, fitted on the extracted core at tt (model/thawstack_model.py, bench/model.py).
model: extract
	$(FULL_POWER_ONLY)
	$(RUN_BENCHES) --out build/model --corner tt --at temp=27 model

twotone: extract
	$(FULL_POWER_ONLY)
	$(RUN_BENCHES) --out build/twotone --corner tt --at temp=27 twotone

# The datasheet and its plots, generated from the last `signoff run $(CONFIG)` (make check runs it).
datasheet:
	$(PYTHON) scripts/datasheet.py --run build/signoff/thawstack --out doc

# Known-answer tests of the measurement code, the model, the datasheet generator, the bench runner and
# the extraction's reduction, and M2's device count in the extraction (needs make extract first: without it that test fails).
test:
	$(PYTHON) -m pytest -q tests

lock:
	signoff lock

# The test command (README): the committed netlists equal a rebuild, the known-answer tests pass,
# and every configuration's sign-off run ends SIGNOFF PASS or OPEN (what is open stands in signoff/pending).
# The extraction comes first: a test counts M2's devices in it (tests/test_extracted_devices.py).
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

check: netlist-check straps-check extract
	$(MAKE) --no-print-directory test
	@rc=0; for config in $(CONFIGS); do \
	  echo "check: signoff run $$config"; signoff run $$config || rc=1; \
	done; exit $$rc
