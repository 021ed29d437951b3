# ============================================================================
# Makefile   build, simulation and test targets of cabvor
# ============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/cabvor.toml
PHASE   := build/phase/cabvor_phase.spice

.PHONY: all logic logic-bench reset-test flow layout layout-picture sim mc split trim blocks crossings \
        startup-cases startup-ramp-1ms startup-reset-late startup-clock-late noise datasheet model model-mc model-trim \
        test signoff clean

all: logic test

# ----------------------------------------------------------------------------
# Phase logic
# ----------------------------------------------------------------------------
logic: $(PHASE)

$(PHASE): rtl/cabvor_phase.sv scripts/synth_phase.py scripts/liberty_logic.py
	$(PYTHON) scripts/synth_phase.py

# Icarus benches of the synthesised netlist at the slow, typical and fast
# Liberty delays. The logic bench needs the model in model/.
logic-bench: logic
	$(PYTHON) scripts/logic_bench.py

reset-test: logic
	$(PYTHON) scripts/reset_test.py

# ----------------------------------------------------------------------------
# Stock flow of the phase logic
# ----------------------------------------------------------------------------
# ORFS with the slow and fast corners, work in build/flow
flow:
	$(PYTHON) scripts/flow_phase.py

# ----------------------------------------------------------------------------
# Layout of the analog blocks
# ----------------------------------------------------------------------------
# Magic draws each block from its script in layout/, the EXTBlock layer is
# added afterwards, and the project's own rule script measures LU.b and the
# wide-metal spacing. layout-NAME draws one block. The centroids of the
# matched groups are then traced on the GDS and printed; the match bench of
# signoff/cabvor.toml judges them.
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
MAGICRC        := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
BLOCKS         := $(patsubst layout/%.tcl,%,$(wildcard layout/cabvor_*.tcl))
MATCHED        := cabvor_core cabvor_mirror cabvor_ota cabvor_filter

layout: $(addprefix layout-,$(BLOCKS))
	$(PYTHON) scripts/layout_match.py $(filter $(MATCHED),$(BLOCKS))

layout-%:
	@test -n "$(KLAYOUT_PYTHON)" || { echo "make: PYTHON_EXE names no Python with klayout" >&2; exit 1; }
	rm -f build/layout/$*.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl < /dev/null
	$(KLAYOUT_PYTHON) scripts/gds_post.py build/layout/$*.gds
	$(KLAYOUT_PYTHON) scripts/layout_rules.py build/layout/$*.gds

# one small picture of each block in doc/
layout-picture: layout
	for block in $(BLOCKS); do \
	    klayout -zz -r scripts/layout_picture.py -rd gds=build/layout/$$block.gds -rd png=doc/$${block}_layout.png -rd width=1000 || exit 1; \
	done

# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------
sim: logic layout
	$(SIGNOFF) sim $(CONFIG) dc --corner tt
	$(SIGNOFF) sim $(CONFIG) tran --corner tt

# 300 sampled dies at tt and at slow, each in its own folder
mc: logic layout
	$(SIGNOFF) sim $(CONFIG) dc --corner tt --samples 300 --out build/signoff/mc_tt
	$(SIGNOFF) sim $(CONFIG) dc --corner slow --samples 300 --out build/signoff/mc_slow

split: logic
	$(PYTHON) scripts/mismatch_split.py --samples 40 --corner tt

trim: logic layout
	$(SIGNOFF) sim $(CONFIG) trim --corner tt

blocks: logic layout
	$(SIGNOFF) sim $(CONFIG) switch --corner slow
	$(SIGNOFF) sim $(CONFIG) switch --corner fast
	$(SIGNOFF) sim $(CONFIG) filter --corner slow
	$(SIGNOFF) sim $(CONFIG) filter --corner fast
	$(SIGNOFF) sim $(CONFIG) startup_open --corner tt
	$(SIGNOFF) sim $(CONFIG) startup_open --corner slow
	$(SIGNOFF) sim $(CONFIG) startup_open --corner fast

# Shortest block benches at the crossings of the process, supply, temperature
# and passive ranges
CROSSINGS := slow_hot,fast_cold_low,fast_hot_low,slow_fast_passives,fast_slow_passives

crossings: logic layout
	$(SIGNOFF) sim benches/crossings.toml switch filter startup_open stab dc --corner $(CROSSINGS) --samples 0 --out build/signoff/crossings

# Start-up cases too long for CI, at tt on the nominal die and the two
# sampled dies of the start-up rows: a 1 ms ramp, RST_N held low until 80 us,
# and the clock stopped until 80 us, the last two after a 20 us ramp. Their
# recorded results are at tt, where they were first run while the start-up
# at slow did not settle. Each case has its own folder, so make -j3
# startup-cases runs the three side by side.
startup-cases: startup-ramp-1ms startup-reset-late startup-clock-late

# The 1 ms ramp runs about three hours of CPU, past the bench's CI time-out,
# so it runs on the nominal die only with the time-outs of benches/long.toml.
startup-ramp-1ms: logic layout
	$(SIGNOFF) sim benches/long.toml startup --corner tt --samples 0 --at tramp=1m --out build/signoff/startup_ramp_1ms

startup-reset-late: logic layout
	$(SIGNOFF) sim $(CONFIG) startup --corner tt --samples 2 --at trst=80u --out build/signoff/startup_reset_late

startup-clock-late: logic layout
	$(SIGNOFF) sim $(CONFIG) startup --corner tt --samples 2 --at tclk=80u --out build/signoff/startup_clock_late

# Output noise estimate in each static chop state, outside CI
noise: logic layout
	$(SIGNOFF) sim benches/noise.toml noise --corner tt,slow,fast --samples 0 --out build/signoff/noise

# Datasheet from the folders under build/signoff, each named by its run:
# make datasheet RUN="CI run of commit ..." MC="make mc at commit ..." NOISE="make noise at commit ..."
datasheet:
	$(PYTHON) scripts/datasheet.py --run "$(RUN)" --mc "$(MC)" --noise "$(NOISE)"

# ----------------------------------------------------------------------------
# Real-number model
# ----------------------------------------------------------------------------
# The model bench fits the model from block simulations, runs it in
# Verilator and compares it with the transistors at the same corner.
MODEL_TT := build/signoff/model_tt
MODEL_MC := build/signoff/model_mc

model: logic layout
	$(SIGNOFF) sim $(CONFIG) model --corner tt -j 1 --out $(MODEL_TT)

# Fits of ten sampled dies, for the spread of the drawn parameters
model-mc: logic layout
	$(SIGNOFF) sim $(CONFIG) model --corner tt --samples 10 -j 2 --out $(MODEL_MC)

# Best trim code of 1000 dies drawn from that spread, in the model
model-trim: model model-mc
	mkdir -p build/model_trim
	$(PYTHON) scripts/model_records.py --nominal $(MODEL_TT)/spec/model/tt/model.params \
	    --samples $(MODEL_MC)/spec/model --draws 1000 --seed 1 --out build/model_trim \
	    | tee build/model_trim/record.txt

signoff: logic layout
	$(SIGNOFF) run $(CONFIG)

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------
test: logic
	$(PYTHON) -m pytest -q tests
	sh tests/phase/run.sh

clean:
	rm -rf build
