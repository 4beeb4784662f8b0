# Crissa build and benches

PYTHON := .venv/bin/python
CORNER ?= tt
BLOCK_BENCHES := bias_tb refbuf_tb ring_tb loopfilter_tb outbuf_tb sspd_tb
ROW_BENCHES := osc tone pdcp model loopgain helper loop logic reset flow mismatch

.PHONY: help setup test main signoff pending plots $(BLOCK_BENCHES) $(ROW_BENCHES)

# List the targets, benches and corners
help:
	@echo "Crissa make targets"
	@echo "  make main                  whole transistor loop at tt, with its progress and figures"
	@echo "  make test                  tests of the measurement code, the model and the logic"
	@echo "  make BENCH CORNER=C        one bench at one corner, for example make osc CORNER=ff"
	@echo "  make signoff               the whole sign-off run, as CI runs it"
	@echo "  make pending               the rows and items not met yet"
	@echo "  make flow                  the control logic through the OpenROAD flow"
	@echo "  make plots RUN=\"...\"       tuning and lock plots from the last sign-off run"
	@echo "  make -j6 margins           every row's bench at 0.15 fF a local net (about two processor hours)"
	@echo "  make margins-table RUN=\"...\" SINGLE_RUN=\"...\"   the datasheet's results table"
	@echo "  make -j4 mismatch-loop SEEDS=\"...\" CORNER=C     whole loop under mismatch seeds"
	@echo "  make -j4 mismatch-shares CORNER=C               mismatch bench one device group at a time"
	@echo "  make isf CORNER=C MODEL_RUN=DIR                ring phase noise by its ISF, against a finished model run"
	@echo "  make bandwidth PARAMETERS=... TEMP=C         model jitter against bandwidth from a model run"
	@echo "  make power CORNER=C MODEL_RUN=DIR               power by block in lock and in power-down, on a model run's cells"
	@echo "  make -j2 agreement          model against transistors from 20 and 80 ps at tt and ss (about two processor hours)"
	@echo "  make -j7 acquire MODEL_RUNS=DIR   whole top with the control logic from reset at tt, ss and ff (about ten processor hours)"
	@echo "Block benches: $(BLOCK_BENCHES)"
	@echo "Row benches:   $(ROW_BENCHES)"
	@echo "Corners:       tt (0.70 V, 25 C), ss (0.665 V, 125 C), ff (0.735 V, -40 C); CORNER defaults to tt"

# Python environment for benches, model and tests
setup: .venv/ready

.venv/ready: requirements.txt
	/usr/bin/python3 -m venv .venv
	.venv/bin/pip install -q -r requirements.txt
	touch $@

test: setup
	$(PYTHON) -m pytest -q tests

# Typical-corner loop with its progress and results
main: setup
	@bash benches/main.sh

# One bench at one corner, for example make ring_tb CORNER=ss
$(BLOCK_BENCHES) $(ROW_BENCHES): setup
	signoff sim signoff/crissa.toml $@ --corner $(CORNER)

signoff: setup
	signoff run signoff/crissa.toml

pending:
	@cat signoff/pending

# Tuning curves and lock transient from the last sign-off run, for example make plots RUN="signoff run of 1a2b3c4"
plots: setup
	$(PYTHON) doc/plots.py build/signoff/crissa --run "$(RUN)"

# Every row's bench at the single wire load of 0.15 fF, for example make -j6 margins
# The benches with no_corners simulate no circuit, so they are not run again and the table repeats their figure.
# The pump curves of loop, model, loopgain, pdcp and sspd_tb run two ngspice processes for a while, so leave cores spare.
MARGINS := build/margins
MARGIN_BENCHES := osc tone pdcp model loopgain helper loop mismatch
MARGIN_RUNS := $(foreach bench,$(MARGIN_BENCHES),$(foreach corner,tt ss ff,margins-$(bench)-$(corner))) \
  margins-sspd_tb-ss margins-sspd_tb-ff margins-bias_tb-ss

.PHONY: margins margins-table $(MARGIN_RUNS)

margins: $(MARGIN_RUNS)

# A missed row also exits 1, so the run goes on and doc/margins.py judges what was printed
$(MARGIN_RUNS): margins-%: setup
	@mkdir -p $(MARGINS)
	@echo "margins: $(subst -, at ,$*), 0.15 fF a local net"
	@signoff sim signoff/crissa.toml $(firstword $(subst -, ,$*)) --corner $(lastword $(subst -, ,$*)) \
	  --at cwire=0.15e-15 -j 1 --out $(MARGINS)/$* > $(MARGINS)/$*.log 2>&1; \
	  echo "margins: $(subst -, at ,$*) exited with $$?, log in $(MARGINS)/$*.log"

# Margins table in doc/datasheet.md, for example
# make margins-table RUN="signoff run of 1a2b3c4" SINGLE_RUN="make margins of 1a2b3c4"
margins-table: setup
	$(PYTHON) doc/margins.py build/signoff/crissa --run "$(RUN)" --margins $(MARGINS) --single-run "$(SINGLE_RUN)"

# Whole transistor loop under mismatch seeds, outside CI, for example make -j3 mismatch-loop SEEDS="3 5 17"
# Each run takes one seed's offsets from crissa.mismatch, as the mismatch bench draws them, and
# finds its own preset band and vctrl. A run that does not lock exits 1, and the target goes on.
# These runs and the agreement runs keep 120 cycles, longer than CI's loop bench, because a seed or
# a start error of 80 ps can settle too late for CI's count.
LONG_LOOP_CYCLES := 120
SEEDS ?=
MISMATCH_LOOPS := build/mismatch-loop
MISMATCH_LOOP_RUNS := $(foreach seed,$(SEEDS),mismatch-loop-$(seed))

.PHONY: mismatch-loop $(MISMATCH_LOOP_RUNS)

mismatch-loop: $(MISMATCH_LOOP_RUNS)
	@[ -n "$(SEEDS)" ] || { echo "mismatch-loop: name the seeds, for example SEEDS=\"3 5 17\""; exit 1; }

$(MISMATCH_LOOP_RUNS): mismatch-loop-%: setup
	@mkdir -p $(MISMATCH_LOOPS)
	@echo "mismatch-loop: seed $* at $(CORNER)"
	@CRISSA_MISMATCH_SEED=$* CRISSA_LOOP_CYCLES=$(LONG_LOOP_CYCLES) signoff sim signoff/crissa.toml loop --corner $(CORNER) -j 1 \
	  --out $(MISMATCH_LOOPS)/$(CORNER)-seed$* > $(MISMATCH_LOOPS)/$(CORNER)-seed$*.log 2>&1; \
	  echo "mismatch-loop: seed $* at $(CORNER) exited with $$?, log in $(MISMATCH_LOOPS)/$(CORNER)-seed$*.log"

# Mismatch bench with the offsets on one device group at a time, outside CI, for example
# make -j4 mismatch-shares CORNER=ss SHARES=build/mismatch-shares
# Each group keeps its devices' offsets from the full draw and leaves the others out. The table of
# mean, sigma and seeds without a lock point goes to SHARES/CORNER.md.
SHARES ?= build/mismatch-shares
SHARE_GROUPS := bias refbuf buffer samplers clocks pair loads sink source steering window ring stage
SHARE_RUNS := $(foreach group,$(SHARE_GROUPS),mismatch-share-$(group))

.PHONY: mismatch-shares $(SHARE_RUNS)

mismatch-shares: $(SHARE_RUNS)
	$(PYTHON) benches/mismatch.py --shares $(SHARES) $(CORNER)

$(SHARE_RUNS): mismatch-share-%: setup
	@mkdir -p $(SHARES)
	@echo "mismatch-shares: group $* at $(CORNER)"
	@CRISSA_MISMATCH_GROUP=$* signoff sim signoff/crissa.toml mismatch --corner $(CORNER) -j 1 \
	  --out $(SHARES)/$(CORNER)-$* > $(SHARES)/$(CORNER)-$*.log 2>&1; \
	  echo "mismatch-shares: group $* at $(CORNER) exited with $$?, log in $(SHARES)/$(CORNER)-$*.log"

# Model against the transistor loop from start errors of 20 and 80 ps at tt and ss, outside CI, for
# example make -j2 agreement. Each run is the loop bench with CRISSA_START_ERROR_PS set. A run that
# misses a row exits 1 and the target goes on, and the table fails when a run gives no comparison.
AGREEMENT := build/agreement
AGREEMENT_CASES := tt-20ps tt-80ps ss-20ps ss-80ps
AGREEMENT_RUNS := $(addprefix agreement-,$(AGREEMENT_CASES))

.PHONY: agreement $(AGREEMENT_RUNS)

agreement: $(AGREEMENT_RUNS)
	$(PYTHON) benches/loop.py --agreement $(AGREEMENT) $(AGREEMENT_CASES)

$(AGREEMENT_RUNS): agreement-%: setup
	@mkdir -p $(AGREEMENT)
	@echo "agreement: loop at $(firstword $(subst -, ,$*)) from $(lastword $(subst -, ,$*))"
	@CRISSA_START_ERROR_PS=$(subst ps,,$(lastword $(subst -, ,$*))) CRISSA_LOOP_CYCLES=$(LONG_LOOP_CYCLES) \
	  signoff sim signoff/crissa.toml loop \
	  --corner $(firstword $(subst -, ,$*)) -j 1 --out $(AGREEMENT)/$* > $(AGREEMENT)/$*.log 2>&1; \
	  echo "agreement: $* exited with $$?, log in $(AGREEMENT)/$*.log"

# Power of each block in lock and in power-down, outside CI, for example
# make power CORNER=ss MODEL_RUN=build/signoff/crissa/spec/model/ss LOOP_RUN=build/signoff/crissa/spec/loop/ss
# The preset band and vctrl, the corner's header and the cells come from the model run, the top from
# analog/crissa.sp. LOOP_RUN is optional and compares the total in lock with that run's power_mw.
MODEL_RUN ?=
LOOP_RUN ?=
POWER_OUT ?= build/power/$(CORNER)

.PHONY: power

power: setup
	@[ -n "$(MODEL_RUN)" ] || { echo "power: name a model bench run, for example MODEL_RUN=build/signoff/crissa/spec/model/tt"; exit 1; }
	$(PYTHON) benches/power.py $(MODEL_RUN) --corner $(CORNER) --out $(POWER_OUT) $(if $(LOOP_RUN),--loop-run $(LOOP_RUN))

# Model jitter against loop bandwidth from one model bench run, for example
# make bandwidth PARAMETERS=build/work/model-ss/spec/model/ss/parameters.json TEMP=125
PARAMETERS ?=
TEMP ?=

.PHONY: bandwidth

bandwidth: setup
	@[ -n "$(PARAMETERS)" ] && [ -n "$(TEMP)" ] || { echo "bandwidth: name PARAMETERS and TEMP"; exit 1; }
	$(PYTHON) -m model.bandwidth $(PARAMETERS) --temp $(TEMP)

# Ring phase noise by its impulse sensitivity function, outside CI, for example
# make isf CORNER=ss MODEL_RUN=build/work/model-ss ISF_OUT=build/isf/ss
# MODEL_RUN is the --out folder of a finished model bench run at the same corner. Its header, cells and
# parameters give the ring, the preset band and vctrl and the loop, so the ring is the one that run measured.
MODEL_RUN ?=
ISF_OUT ?= build/isf/$(CORNER)

.PHONY: isf

isf: setup
	@[ -n "$(MODEL_RUN)" ] || { echo "isf: name a finished model run, for example MODEL_RUN=build/work/model-tt"; exit 1; }
	$(PYTHON) benches/isf.py --corner $(CORNER) --model-run $(MODEL_RUN) --out $(ISF_OUT)

# Acquisition of the whole transistor top with the control logic from its reset, outside CI, for
# example make -j7 acquire MODEL_RUNS=build/signoff/crissa/spec/model
# MODEL_RUNS/CORNER is a finished model bench run: its header sets the corner and its cold start's band
# search chooses the band. Each corner starts at vdd/2 on that band and on its faster neighbour, and
# one run at tt goes through the band search itself. The figures of each run go to ACQUIRE/RUN/acquire.json.
MODEL_RUNS ?= build/signoff/crissa/spec/model
ACQUIRE ?= build/acquire
ACQUIRE_CYCLES ?= 360
ACQUIRE_SEARCH_CYCLES ?= 750
ACQUIRE_CASES := tt-chosen tt-faster ss-chosen ss-faster ff-chosen ff-faster tt-search
ACQUIRE_RUNS := $(addprefix acquire-,$(ACQUIRE_CASES))

.PHONY: acquire $(ACQUIRE_RUNS)

acquire: $(ACQUIRE_RUNS)

$(ACQUIRE_RUNS): acquire-%: setup
	@mkdir -p $(ACQUIRE)
	@echo "acquire: $(firstword $(subst -, ,$*)) from the $(lastword $(subst -, ,$*)) start"
	@$(PYTHON) benches/acquire.py --model-run $(MODEL_RUNS)/$(firstword $(subst -, ,$*)) \
	  --start $(lastword $(subst -, ,$*)) \
	  --cycles $(if $(filter search,$(lastword $(subst -, ,$*))),$(ACQUIRE_SEARCH_CYCLES),$(ACQUIRE_CYCLES)) \
	  --out $(ACQUIRE)/$* > $(ACQUIRE)/$*.log 2>&1; \
	  echo "acquire: $* exited with $$?, log in $(ACQUIRE)/$*.log"
