# Crissa build and benches

PYTHON := .venv/bin/python
CORNER ?= tt
BLOCK_BENCHES := bias_tb refbuf_tb ring_tb loopfilter_tb outbuf_tb sspd_tb
ROW_BENCHES := osc tone pdcp model helper loop logic reset flow mismatch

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
# The pump curves of loop, model, pdcp and sspd_tb run two ngspice processes for a while, so leave cores spare.
MARGINS := build/margins
MARGIN_BENCHES := osc tone pdcp model helper loop mismatch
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
SEEDS ?=
MISMATCH_LOOPS := build/mismatch-loop
MISMATCH_LOOP_RUNS := $(foreach seed,$(SEEDS),mismatch-loop-$(seed))

.PHONY: mismatch-loop $(MISMATCH_LOOP_RUNS)

mismatch-loop: $(MISMATCH_LOOP_RUNS)
	@[ -n "$(SEEDS)" ] || { echo "mismatch-loop: name the seeds, for example SEEDS=\"3 5 17\""; exit 1; }

$(MISMATCH_LOOP_RUNS): mismatch-loop-%: setup
	@mkdir -p $(MISMATCH_LOOPS)
	@echo "mismatch-loop: seed $* at $(CORNER)"
	@CRISSA_MISMATCH_SEED=$* signoff sim signoff/crissa.toml loop --corner $(CORNER) -j 1 \
	  --out $(MISMATCH_LOOPS)/$(CORNER)-seed$* > $(MISMATCH_LOOPS)/$(CORNER)-seed$*.log 2>&1; \
	  echo "mismatch-loop: seed $* at $(CORNER) exited with $$?, log in $(MISMATCH_LOOPS)/$(CORNER)-seed$*.log"

# Mismatch bench with the offsets on one device group at a time, outside CI, for example
# make -j4 mismatch-shares CORNER=ss SHARES=build/mismatch-shares
# Each group keeps its devices' offsets from the full draw and leaves the others out. The table of
# mean, sigma and seeds without a lock point goes to SHARES/CORNER.md.
SHARES ?= build/mismatch-shares
SHARE_GROUPS := bias refbuf buffer samplers clocks pair loads sink source steering window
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
