# KREST build and test targets
SHELL := /bin/bash
export PIP_ROOT_USER_ACTION := ignore
PY ?= python3
CONFIG := signoff/krest.toml
JOBS ?= $(shell nproc)
DATASHEET := build/datasheet

.PHONY: datasheet test unit signoff pending check-blocks deps plots table

deps:
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# The benches at the typical corner, then the results table and the plots.
# A missed row makes signoff sim exit 1 with its runs complete, and the table shows the miss;
# doc/table.py fails on a run that printed no figure. Any other exit stops here.
datasheet: deps
	signoff sim $(CONFIG) band isf model loop logic flow --corner tt -j $(JOBS) --out $(DATASHEET) \
	  || [ $$? -eq 1 ]
	$(MAKE) plots table

plots:
	$(PY) doc/plots.py --run $(DATASHEET)

table:
	$(PY) doc/table.py --run $(DATASHEET)

# signoff's verdict decides; the pending list is printed whatever it says.
test: deps unit
	@rc=0; signoff run $(CONFIG) -j $(JOBS) || rc=$$?; \
	$(MAKE) --no-print-directory pending; exit $$rc

unit:
	$(PY) -m pytest -q tests

signoff:
	signoff run $(CONFIG) -j $(JOBS)

pending:
	@echo "== signoff/pending: what is not met or not built yet =="
	@cat signoff/pending

# DR-1: the transistor loop at tt with the DTC code held at 0 against the DTC on, about
# 45 CPU-min; its figures are recorded in doc/runs/dtc_off_tt.txt under the command that made them.
.PHONY: dtc-off
dtc-off: deps
	set -o pipefail; \
	{ echo "# make dtc-off: KREST_CORNER=tt $(PY) bench/loop.py --dtc-off (corner tt)"; \
	  KREST_CORNER=tt $(PY) bench/loop.py --dtc-off; } > doc/runs/dtc_off_tt.txt.new
	mv doc/runs/dtc_off_tt.txt.new doc/runs/dtc_off_tt.txt

# The whole transistor loop at tt, 200 reference cycles from dref's first edge 100 ps late, about
# 30 CPU-min; CI runs the two-run form. Recorded in doc/runs/loop_whole_tt.txt.
.PHONY: loop-whole
loop-whole: deps
	set -o pipefail; \
	{ echo "# make loop-whole: KREST_CORNER=tt $(PY) bench/loop.py (corner tt, commit $$(git rev-parse --short HEAD))"; \
	  KREST_CORNER=tt $(PY) bench/loop.py; } > doc/runs/loop_whole_tt.txt.new
	mv doc/runs/loop_whole_tt.txt.new doc/runs/loop_whole_tt.txt

# The DTC's 512 codes in one transient for the nominal copy and one mismatch seed at one
# corner, about 13 CPU-min; the dtc bench's fitted tables are checked against it.
# make dtc-sweep CORNER=tt SEED=2
CORNER ?= tt
SEED ?= 2
.PHONY: dtc-sweep
dtc-sweep: deps
	set -o pipefail; \
	{ echo "# make dtc-sweep: KREST_CORNER=$(CORNER) $(PY) bench/dtc.py --sweep $(SEED)"; \
	  KREST_CORNER=$(CORNER) $(PY) bench/dtc.py --sweep $(SEED); } > doc/runs/dtc_sweep_$(CORNER).txt.new
	mv doc/runs/dtc_sweep_$(CORNER).txt.new doc/runs/dtc_sweep_$(CORNER).txt

# The model's spur words at one corner with the DTC table of the dtc bench's worst-INL seed
# there, about 20 CPU-min; recorded in doc/runs/dtc_spur_CORNER.txt. make dtc-spur CORNER=tt
.PHONY: dtc-spur
dtc-spur: deps
	signoff sim $(CONFIG) dtc --corner $(CORNER) --out build/dtc-spur || [ $$? -eq 1 ]
	set -o pipefail; \
	{ echo "# make dtc-spur: signoff sim $(CONFIG) dtc --corner $(CORNER), then"; \
	  echo "# KREST_CORNER=$(CORNER) $(PY) bench/model.py --dtc-table <its dtc_worst_table.txt>"; \
	  head -1 build/dtc-spur/spec/dtc/$(CORNER)/dtc_worst_table.txt; \
	  KREST_CORNER=$(CORNER) $(PY) bench/model.py \
	    --dtc-table build/dtc-spur/spec/dtc/$(CORNER)/dtc_worst_table.txt 2>&1; } \
	  > doc/runs/dtc_spur_$(CORNER).txt.new
	mv doc/runs/dtc_spur_$(CORNER).txt.new doc/runs/dtc_spur_$(CORNER).txt

# The doubled-wire-load study: the whole sign-off with every local net's load doubled, as long
# as `make test`'s. Each row's worst figure, status and corner go to doc/runs/wires2.txt; a row
# missed there is the study's result, so only a run that could not be judged stops here.
.PHONY: wires2
wires2: deps
	signoff run $(CONFIG) -D wires=2 -j $(JOBS) --out build/signoff/wires2 || [ $$? -eq 1 ]
	$(PY) doc/table.py --wires2 build/signoff/wires2 \
	  "\`make wires2\` (signoff run $(CONFIG) -D wires=2) on commit $$(git rev-parse --short HEAD)"

# Crossings of the ranges, outside CI (make crossings JOBS=2)
CROSSING_BENCHES := band bias_start mmd dtc_edge loopgain outbuf
CROSSING_CHECKS := check_pump check_bbpd
# corner, temperature (C), supply (V), rfac, cfac
CROSSING_ss_cold := ss -40 0.665 1.2 1.2
CROSSING_ff_hot_low_supply := ff 125 0.665 0.8 0.8
CROSSING_ss_passives_low := ss 125 0.665 0.8 0.8
CROSSING_ff_passives_high := ff -40 0.735 1.2 1.2
CROSSINGS := $(addprefix crossing-,ss_cold ff_hot_low_supply ss_passives_low ff_passives_high)
.PHONY: crossings $(CROSSINGS)
crossings: $(CROSSINGS)

# A failed bench or check is recorded, not fatal; an unreadable run stops make.
$(CROSSINGS): crossing-%: deps
	@set -- $(CROSSING_$*); logs=build/crossings/$*; rm -rf $$logs; mkdir -p $$logs; \
	conditions="KREST_CORNER=$$1 KREST_TEMP=$$2 KREST_VDD=$$3 KREST_RFAC=$$4 KREST_CFAC=$$5"; \
	command="signoff sim $(CONFIG) $(CROSSING_BENCHES) --corner $$1 --at temp=$$2 --at vdd=$$3"; \
	command+=" --at rfac=$$4 --at cfac=$$5 -j $(JOBS) --out build/signoff/crossing_$*"; \
	echo "== crossing $*: $$command"; echo "$$command" > $$logs/signoff.cmd; \
	$$command 2>&1 | tee $$logs/signoff.log; echo $${PIPESTATUS[0]} > $$logs/signoff.rc; \
	for check in $(CROSSING_CHECKS); do \
	  echo "== crossing $*: $$conditions $(PY) bench/$$check.py"; \
	  echo "$$conditions $(PY) bench/$$check.py" > $$logs/$$check.cmd; \
	  env $$conditions $(PY) bench/$$check.py > $$logs/$$check.log 2> $$logs/$$check.err; \
	  echo $$? > $$logs/$$check.rc; cat $$logs/$$check.log; \
	done; \
	$(PY) doc/crossings.py $* --corner $$1 --temp $$2 --vdd $$3 --rfac $$4 --cfac $$5 \
	  --benches "$(CROSSING_BENCHES)" --checks "$(CROSSING_CHECKS)"

# The model's cold start at one frequency (GHz) at tt, fitted to the blocks there: lock time,
# spur and jitter by source (ISF estimate), about 10 CPU-min. make model FREQ=6.0625
FREQ ?= 6.0625
.PHONY: model
model: deps
	KREST_CORNER=tt $(PY) bench/model.py --freq $(FREQ)

# The block cases: the design review's (rows of the project's configuration, every corner)
# and the output buffer's through signoff, then the pump check at every corner and the
# bang-bang flop check at the typical corner.
check-blocks: deps
	signoff sim $(CONFIG) mmd dtc_edge bias_start outbuf --corner tt,ss,ff -j $(JOBS)
	for c in tt ss ff; do KREST_CORNER=$$c $(PY) bench/check_pump.py || exit 1; done
	KREST_CORNER=tt $(PY) bench/check_bbpd.py
