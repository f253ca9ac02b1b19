# mpclk build, tests and sign-off

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
PACKAGES := numpy scipy matplotlib pytest
export TMPDIR := /tmp

.PHONY: all venv model test pytest signoff lock hold logic flow plant model-bench kit decks doubled area phase-noise phase-split clean

all: venv model

# Set up the Python environment
venv: $(VENV)/.done
$(VENV)/.done:
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet $(PACKAGES)
	touch $@

# Compile the Verilog-A oscillator
model: build/model/vco.osdi
build/model/vco.osdi: model/vco.va
	mkdir -p build/model
	openvaf $< -o $@

# Unit tests, then the whole sign-off
test: pytest signoff

pytest: venv model
	$(PY) -m pytest -v tests

signoff: venv model
	signoff run signoff/mpclk.toml

# The main job: the all-transistor loop at typical, with its figures
lock: venv model
	signoff sim signoff/mpclk.toml lock --corner tt

# The fitted model at typical: linear loop, cold start with the logic, phase step
model-bench: venv model
	signoff sim signoff/mpclk.toml model --corner tt

# The post-layout estimate: every bench with the wire loads doubled (analog/wire_doubled.sp), table in
# build/signoff/mpclk-doubled/spec/table.md
doubled: venv model
	signoff run signoff/mpclk.toml --only spec -D wires=wire_doubled -D suffix=-doubled

# Random jitter by source at typical, and the plot doc/phase_noise.png from that run. signoff sim exits
# non-zero while the jitter row is missed, so its status is ignored and the plot reads the run's own table.
phase-noise: venv model
	-signoff sim signoff/mpclk.toml jitter --corner tt
	$(PY) -m mpclk.plots --phase-noise build/signoff/mpclk.sim.jitter/spec/jitter/tt

# The phase bench at one corner (CORNER, typical unless given: make phase-split CORNER=ss) with the spacing spread
# split by source (seeds 1 to 4 with the ring's devices varied only, then the buffers' and divider dummies' only),
# and the split from that run's log. Each corner has its own run folder.
CORNER ?= tt
phase-split: venv model
	MPCLK_PHASE_SPLIT=1 signoff sim signoff/mpclk.toml phase --corner $(CORNER) --out build/signoff/mpclk.sim.phase-split-$(CORNER)
	@grep -E "^(split|every device varied)" build/signoff/mpclk.sim.phase-split-$(CORNER)/spec/phase/$(CORNER)/command.log

# The whole loop closed from preset and held to a fixed end, judged by the lock detector, at one corner (CORNER,
# typical unless given: make hold CORNER=ss)
hold: venv model
	signoff sim signoff/mpclk.toml hold --corner $(CORNER) --out build/signoff/mpclk.sim.hold-$(CORNER)

# Area estimate of the analog blocks from device counts and assumed densities
area: venv
	$(PY) -m mpclk.area

# The logic bench's plant (tb/plant_tt.h) from the model bench's fit at typical, every band at five vctrl points
plant: venv model
	signoff sim signoff/mpclk.toml model --corner tt --out build/plant/signoff
	$(PY) -m mpclk.plant --run build/plant/signoff --out tb/plant_tt.h

# The logic's Verilator bench and Icarus reset test
logic:
	bash tb/run_logic.sh

# The logic through the stock OpenROAD flow, routed and timed at slow and fast (build/flow)
flow:
	bash flow/run.sh

# The decks and .spiceinit read the kit from $PDK_ROOT
kit:
	@test -d "$$PDK_ROOT/asap7/models/ngspice" || { echo "PDK_ROOT must name the folder that holds asap7"; exit 1; }

# Run every block deck under benches/ once, with its log in build/decks
DECKS := $(wildcard benches/*.sp)
decks: $(DECKS:benches/%.sp=build/decks/%.log)
build/decks/%.log: benches/%.sp | kit
	mkdir -p build/decks
	@echo "running $<"
	SPICE_USERINIT_DIR=$(CURDIR) ngspice -b $< > $@ 2>&1
	@! grep -E "^(Error|ERROR)|Timestep too small|simulation\(s\) aborted" $@

clean:
	rm -rf build
