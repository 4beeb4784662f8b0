# Crissa build and benches

PYTHON := .venv/bin/python
CORNER ?= tt
BLOCK_BENCHES := bias_tb refbuf_tb ring_tb loopfilter_tb outbuf_tb sspd_tb
ROW_BENCHES := osc tone pdcp model loop logic reset

.PHONY: setup test main signoff pending plots $(BLOCK_BENCHES) $(ROW_BENCHES)

# Python environment for benches, model and tests
setup: .venv/ready

.venv/ready: requirements.txt
	/usr/bin/python3 -m venv .venv
	.venv/bin/pip install -q -r requirements.txt
	touch $@

test: setup
	$(PYTHON) -m pytest -q tests

# Typical-corner loop with its results
main: loop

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
