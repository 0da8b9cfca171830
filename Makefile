# ============================================================================
# Makefile   elbrx build, benches and tests
# ============================================================================
PYTHON  := .venv/bin/python
CORNER  ?= tt
SIGNOFF := signoff

.PHONY: all setup lane model offset test channel return-loss squelch deser-margin signoff synth logic clean

all: lane

# ----------------------------------------------------------------------------
# Environment
# ----------------------------------------------------------------------------
setup: .venv/done

.venv/done: requirements.txt
	python3 -m venv .venv
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------
lane: setup
	$(SIGNOFF) sim signoff/elbrx.toml lane --corner $(CORNER)

model: setup
	$(SIGNOFF) sim signoff/elbrx.toml model --corner $(CORNER)

offset: setup
	$(SIGNOFF) sim signoff/elbrx.toml offset --corner $(CORNER)

return-loss: setup
	$(SIGNOFF) sim signoff/elbrx.toml return_loss --corner $(CORNER)

squelch: setup
	$(SIGNOFF) sim signoff/elbrx.toml squelch --corner $(CORNER)

deser-margin: setup
	$(SIGNOFF) sim signoff/elbrx.toml deser_margin --corner tt,ss,ff --at wire_scale=1.0,2.0 -j 2

channel: setup
	$(PYTHON) bench/make_channel.py

synth: setup
	$(PYTHON) -m elbrx.logic synth

logic: setup
	$(PYTHON) bench/logic.py

signoff: setup
	$(SIGNOFF) run signoff/elbrx.toml

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------
test: setup
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
