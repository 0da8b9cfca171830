# ============================================================================
# Makefile   elbrx build, benches and tests
# ============================================================================
PYTHON  := .venv/bin/python
CORNER  ?= tt
SIGNOFF := signoff

.PHONY: all setup lane model offset test channel return-loss squelch deser-margin junction-cap signoff synth synth-modules logic flow clean \
        margins margins-tables crossed crossed-ss-cold crossed-ff-hot crossed-ss-passives crossed-ff-passives \
        plot-bathtub plot-training flow-fault tb-params loss-sweep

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

junction-cap: setup
	$(PYTHON) -m elbrx.deck bench/junction_cap.sp --corner $(CORNER)

channel: setup
	$(PYTHON) bench/make_channel.py

synth: setup
	$(PYTHON) -m elbrx.logic synth

synth-modules: setup
	$(PYTHON) -m elbrx.logic modules

logic: setup
	$(PYTHON) bench/logic.py


signoff: setup
	$(SIGNOFF) run signoff/elbrx.toml

# ----------------------------------------------------------------------------
# Sweeps outside CI, figures kept in doc/results
# ----------------------------------------------------------------------------
BENCHES := return_loss slicer_timing clock_startup deser_margin squelch model offset lane
SHORT   := return_loss slicer_timing clock_startup deser_margin squelch model

# every bench at every corner with every wire load doubled, and the decks that
# signoff run leaves out at the stated loads
margins: setup
	$(PYTHON) bench/sweep.py wires_stated_decks slicer_timing clock_startup -j 2
	$(PYTHON) bench/sweep.py wires_doubled $(BENCHES) --at wire_scale=2.0 -j 8

# figures at the stated loads from a finished sign-off run, and the tables
RUN ?= build/signoff/elbrx
margins-tables: setup
	$(PYTHON) bench/sweep.py wires_stated $(BENCHES) --from-run $(RUN)
	$(PYTHON) bench/margins_table.py
	$(PYTHON) bench/loss_sweep.py --table-only

# the logic through the stock ORFS flow, about two CPU hours, and the planted
# layout fault on a copy of the last commit through the same flow
flow: setup
	$(PYTHON) bench/flow.py --folder build/flow --record doc/results/flow.txt

flow-fault: setup
	rm -rf build/flow_fault
	mkdir -p build/flow_fault/project
	git archive HEAD | tar -x -C build/flow_fault/project
	patch -d build/flow_fault/project -p1 < tests/faults/derate_cells_only.patch
	$(CURDIR)/$(PYTHON) build/flow_fault/project/bench/flow.py --folder build/flow_fault/run \
	    --commit "$$(git rev-parse --short HEAD) with tests/faults/derate_cells_only.patch" \
	    --record doc/results/flow_fault.txt

# crossings of the specification's ranges that the locked corners leave out
crossed: crossed-ss-cold crossed-ff-hot crossed-ss-passives crossed-ff-passives

crossed-ss-cold: setup
	$(PYTHON) bench/sweep.py crossed_ss_cold $(SHORT) --corner ss --at temp=0 -j 2

crossed-ff-hot: setup
	$(PYTHON) bench/sweep.py crossed_ff_hot_low_supply $(SHORT) --corner ff --at temp=105 --at vdd=0.665 -j 2

# the eye closes at this crossing on the reset peaking code, so the transistor lane runs there too, about
# 10 CPU minutes, with the code that the logic keeps
crossed-ss-passives: setup
	$(PYTHON) bench/sweep.py crossed_ss_passives_low $(SHORT) lane --corner ss --at res_scale=0.85 --at cap_scale=0.90 --own-decks -j 2

crossed-ff-passives: setup
	$(PYTHON) bench/sweep.py crossed_ff_passives_high $(SHORT) --corner ff --at res_scale=1.15 --at cap_scale=1.10 --own-decks -j 2

# the model's parameter sets for the cocotb cases beside tb/model_tt.toml, about 2 CPU minutes each. Outside
# signoff the block decks take the locked corner's res_scale and cap_scale, so the crossing of ss with low
# passives runs the model bench under signoff sim and copies its run's set. The bench writes the set before it
# trains, so a row that the run misses (signoff sim exits 1) stops no copy; a run that wrote no set does.
TB_PASSIVES_RUN := build/tb_params/ss_passives_low
TB_PASSIVES_SIM := $(SIGNOFF) sim signoff/elbrx.toml model --corner ss --at res_scale=0.85 --at cap_scale=0.90 -j 1 --out $(TB_PASSIVES_RUN)

tb-params: setup
	SIGNOFF_CORNER=tt $(PYTHON) bench/model.py --save tb/model_tt.toml --save-cable tb/model_tt_cable.toml --blocks-only
	SIGNOFF_CORNER=ss $(PYTHON) bench/model.py --save tb/model_ss.toml --save-cable tb/model_ss_cable.toml --blocks-only
	SIGNOFF_CORNER=ff $(PYTHON) bench/model.py --save tb/model_ff.toml --save-cable tb/model_ff_cable.toml --blocks-only
	rm -rf $(TB_PASSIVES_RUN)
	-$(TB_PASSIVES_SIM)
	$(PYTHON) bench/tb_params.py $(TB_PASSIVES_RUN) tb/model_ss_passives_low.toml --corner ss \
	    --at res_scale=0.85 --at cap_scale=0.90 --command "$(TB_PASSIVES_SIM)" --target tb-params

# the model's eye against route loss at the rung that the logic keeps, block simulations once a corner, about
# 5 CPU minutes a corner
CHANNEL ?= board
loss-sweep: setup
	$(PYTHON) bench/loss_sweep.py --channel $(CHANNEL) --workers 2

# the model's bathtub at tt, ss and ff at the rung kept, and a traced nominal training at tt
plot-bathtub: setup
	$(PYTHON) bench/plot_bathtub.py --workers 2

plot-training: setup
	$(PYTHON) bench/plot_training.py

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------
test: setup
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
