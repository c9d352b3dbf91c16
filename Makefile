# Pilark: build, test and sign-off entry points.
#   make         build all from source (Python environment, channel netlist, sizing tables)
#   make test    install what the tests need and run them (pytest-xdist, one worker a core)
#   make lane    run the transistor lane at the typical corner through the sign-off tool; this and
#                the other bench targets print the bench's progress as it goes (pilark.benches.progress)
#   make signoff the whole sign-off (every bench at every corner), as CI runs it
#   make plots   the committed plots (channel loss; eyes and training trace of the last make signoff)
#   make lint    Verilator lint of the logic (rtl/)
#   make synth   Yosys synthesis of the logic (generic cells), to check it is synthesisable
#   make regmap  regenerate rtl/pilark_regmap_pkg.sv from pilark/logic/regmap.py
#   make logic   the logic's closed-loop bench (cocotb, Verilator, the model) through signoff
#   make reset   the logic's reset test (Icarus) through signoff
#   make model   the model bench (block benches, model, the logic trained on it) at tt
#   make sampler the sampler's transient bench at tt, ss and ff (long: not part of CI)
#   make deser   the deserialiser's setup/hold margins and start states at tt, ss and ff
#   make clkbuf  the clock buffer's transient bench at its lane load at tt, ss and ff
#   make aperture  the data sampler's aperture: its impulse sensitivity against its clock's
#                crossing (pilark.benches.aperture), at tt, ss and ff
#   make dco     the oscillator's bench (range, fine step, phases, duty, supply) at tt, ss and ff
#   make dco-supply-10mhz  the oscillator's sensitivity to a 10 MHz sine on the lane's rail, alone,
#                over half its period (benches/dco_tone.toml), at tt, ss and ff (not part of CI)
#   make clock   the clock bench (phases at the clkbuf outputs with mismatch and wire imbalance)
#                at tt, ss and ff
#   make clock-jitter  the oscillator's period jitter (every device's seeded noise) at tt and ss,
#                into build/clock-jitter (pilark.benches.clock --jitter; long: not part of CI)
#   make cdr     the clock recovery's bench (the logic on the model, each corner's oscillator) at
#                tt, ss and ff through signoff
#   make jtol    the clock recovery's jitter-tolerance searches at 1, 4, 10 and 40 MHz at tt, ss and
#                ff (pilark.benches.cdr --jtol) into build/jtol/CORNER (long: not part of CI)
#   make wire2x  every bench with corners again with every wire load doubled, beside the last
#                make signoff's figures, into docs/wire2x.md (long: not part of CI)
#   make flow    the logic through the stock ORFS asap7 flow into build/flow, and
#                docs/layout_logic.png from its GDS (KLayout of $PYTHON_EXE)
#   make datasheet  docs/datasheet.md from the last make signoff (or CI's run copied into
#                build/signoff) and docs/wire2x.md; RUN="words" names that run
#   make edge-rules  the two tap rules (CTRL.edge_mode 0 and 1) trained from reset on the stated
#                model at fixed sampling phases, with the model's eye at their codes, into
#                build/edge-rules (pilark.logic.edge_compare; long: not part of CI)
#   make margin-scan  the voltage margin scan of the twelve data samplers (pilark.benches.margin_scan):
#                the lane bench at tt and ss into build/lane_scan/CORNER, then each sampler's
#                threshold code stepped up and down to its first wrong decision on those recorded
#                summer outputs, into build/margin_scan (long: not part of CI; docs/margin_scan.md)
#   make lane-25db  the lane bench's block benches on a 25 dB channel of the nominal construction
#                at tt (benches/lane_25db.toml; a study run, not part of CI); make lane-25db-lane
#                the whole lane bench on it (long)
SHELL := /bin/bash
PY    := build/venv/bin/python
VENV  := build/venv/.installed

.PHONY: lane-25db lane-25db-lane margin-scan best-codes-full
.PHONY: all venv channel sizing logic-sim test lane model logic reset sampler deser clkbuf aperture dco clock clock-jitter cdr jtol wire2x datasheet flow lint synth regmap signoff plots edge-rules clean

all: venv channel sizing logic-sim

# pilark_logic's Verilator simulator, built once: the benches that train the logic run this build
# when the digest it recorded equals their RTL's (pilark.logic.training.prebuilt), else build their own
# (a planted fault's patched RTL does).
build/logic_sim/sources.sha256: $(wildcard rtl/*.sv) rtl/pilark_logic.vlt pilark/logic/training.py pilark/logic/rtl.py $(VENV)
	$(PY) -B -m pilark.logic.training --prebuild build/logic_sim --jobs $$(nproc)

logic-sim: build/logic_sim/sources.sha256

$(VENV): requirements.txt
	python3 -m venv build/venv
	build/venv/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $(VENV)

venv: $(VENV)

build/channel/channel.sp: pilark/model/channel.py $(VENV)
	mkdir -p build/channel
	$(PY) -m pilark.model.channel --spice $@

channel: build/channel/channel.sp

build/sizing/.done: pilark/sizing.py $(VENV)
	$(PY) -m pilark.sizing --out build/sizing
	touch $@

sizing: build/sizing/.done

test: $(VENV)
	$(PY) -m pytest -q -n auto tests

# Each `signoff sim` target runs through pilark.benches.progress (SIM below), which prints the bench's log
# lines as they come (the sign-off tool itself prints a bench's output only when it has ended), each
# step with its wall and CPU seconds, and once a minute how long ago each run folder was last
# written (a deck bench's ngspice writes nothing until it ends). Each target has its own run folder
# under build/ (emptied first), apart from the sign-off's build/signoff. `make flow` runs
# flow/run.sh in the foreground, which prints the flow's own log as it goes.
SIM = $(PY) -m pilark.benches.progress

lane: $(VENV)
	$(SIM) build/lane -- signoff sim signoff/pilark.toml lane --corner tt --out build/lane

model: $(VENV)
	$(SIM) build/model -- signoff sim signoff/pilark.toml model --corner tt --out build/model

logic: $(VENV)
	$(SIM) build/logic -- signoff sim signoff/pilark.toml logic --out build/logic

reset: $(VENV)
	$(SIM) build/reset -- signoff sim signoff/pilark.toml reset --out build/reset

sampler: $(VENV)
	$(SIM) build/sampler -- signoff sim benches/sampler_tran.toml sampler_tran --corner tt,ss,ff --out build/sampler

deser: $(VENV)
	$(SIM) build/deser -- signoff sim benches/deser.toml deser_margins deser_start --corner tt,ss,ff --out build/deser

clkbuf: $(VENV)
	$(SIM) build/clkbuf -- signoff sim benches/clkbuf.toml clkbuf_tran --corner tt,ss,ff --out build/clkbuf

aperture: $(VENV)
	$(SIM) build/aperture -- signoff sim signoff/pilark.toml aperture --corner tt,ss,ff --out build/aperture

dco: $(VENV)
	$(SIM) build/dco -- signoff sim signoff/pilark.toml dco --corner tt,ss,ff --out build/dco

.PHONY: dco-supply-10mhz
dco-supply-10mhz: $(VENV)
	$(SIM) build/dco-supply-10mhz -- signoff sim benches/dco_tone.toml dco_tone10 --corner tt,ss,ff --out build/dco-supply-10mhz

clock: $(VENV)
	$(SIM) build/clock -- signoff sim signoff/pilark.toml clock --corner tt,ss,ff --out build/clock

# one ngspice process a corner, the two corners side by side
clock-jitter: $(VENV)
	PILARK_JOBS=1 $(SIM) build/clock-jitter -- signoff sim benches/clock.toml clock_jitter --corner tt,ss -j 2 --out build/clock-jitter

# one corner at a time: each runs two closed-loop simulations side by side
cdr: $(VENV)
	$(SIM) build/cdr -- signoff sim signoff/pilark.toml cdr --corner tt,ss,ff -j 1 --out build/cdr

# Each corner's searches on two jobs, one corner after the other; each prints its figures into
# build/jtol/CORNER.txt ("Pilark clock", section "Clock recovery", records them, failures too).
jtol: $(VENV)
	mkdir -p build/jtol
	for c in tt ss ff; do \
	  $(PY) -B -m pilark.benches.cdr --jtol 1,4,10,40 --corner $$c --out build/jtol/$$c \
	    > build/jtol/$$c.txt 2> build/jtol/$$c.log || exit 1; \
	done

wire2x: all
	$(PY) -m pilark.benches.wire2x

flow: $(VENV)
	flow/run.sh build/flow
	$(PYTHON_EXE) flow/plot.py build/flow/results/asap7/pilark_logic/base/6_final.gds docs/layout_logic.png

edge-rules: $(VENV)
	OMP_NUM_THREADS=1 $(PY) -m pilark.logic.edge_compare --out build/edge-rules --jobs 2

# The lane bench at tt and ss, one corner after the other, each into its own folder (the scan reads
# build/lane_scan/CORNER/spec/lane/CORNER); then the scan at both corners, one after the other,
# each running its up and down decks side by side (two ngspice processes). `signoff sim` exits
# non-zero when a row misses (lane_decision_margin does, pending), so the lane's exit code
# does not stop the target: the scan reads the recording and refuses one that is missing, cut
# short, or holds an error (pilark.benches.margin_scan.read_lane_run).
LANE_SCAN_NOTE = echo "margin-scan: the lane bench exited non-zero (a row missed, or a run failed: the scan checks its recording)"
margin-scan: $(VENV)
	$(SIM) build/lane_scan/tt -- signoff sim signoff/pilark.toml lane --corner tt --out build/lane_scan/tt || $(LANE_SCAN_NOTE)
	$(SIM) build/lane_scan/ss -- signoff sim signoff/pilark.toml lane --corner ss --out build/lane_scan/ss || $(LANE_SCAN_NOTE)
	$(SIM) build/margin_scan -- signoff sim benches/margin_scan.toml margin_scan --corner tt,ss -j 1 --out build/margin_scan

lane-25db: $(VENV)
	PILARK_JOBS=2 $(SIM) build/lane-25db -- signoff sim benches/lane_25db.toml lane25 --corner tt --out build/lane-25db

lane-25db-lane: $(VENV)
	PILARK_JOBS=2 $(SIM) build/lane-25db-lane -- signoff sim benches/lane_25db.toml lane25_lane --corner tt --out build/lane-25db-lane

# The best-code search against every IIR code at every tap and CTLE code, on a model bench's run
# folder (tens of CPU-minutes a channel, three processes; simulates nothing): make best-codes-full
# BEST_RUN=build/model/spec/model/tt BEST_CORNER=tt
BEST_RUN ?= build/model/spec/model/tt
BEST_CORNER ?= tt
best-codes-full: $(VENV)
	mkdir -p build/best-codes-full
	$(PY) -B -m pilark.benches.best_codes_full $(BEST_RUN) --corner $(BEST_CORNER) --full --jobs 3 \
	  > build/best-codes-full/$(BEST_CORNER).txt

RUN ?= the last make signoff
datasheet: $(VENV)
	$(PY) -m pilark.docs.datasheet --run "$(RUN)"

RTL = $(shell $(PY) -c "from pilark.logic.rtl import RTL_SOURCES; print(' '.join(RTL_SOURCES))")

lint:
	verilator --lint-only -Wall --top-module pilark_logic $(addprefix rtl/,$(RTL))

synth:
	mkdir -p build/synth
	TMPDIR=/tmp yosys -q -l build/synth/yosys.log -p "read_slang $(addprefix rtl/,$(RTL)) --top pilark_logic; synth -top pilark_logic; check -assert; stat"

regmap: $(VENV)
	$(PY) -m pilark.logic.regmap --sv rtl/pilark_regmap_pkg.sv
	$(PY) -m pilark.logic.regmap --tables rtl/pilark_tables_pkg.sv

signoff: all
	signoff run signoff/pilark.toml

plots: $(VENV)
	$(PY) -m pilark.model.channel --plot docs/channel_loss.png
	$(PY) -m pilark.docs.plots eye build/signoff/pilark/spec/lane/tt/eye_slice_a.npz docs/eye_tt.png
	$(PY) -m pilark.docs.plots eye build/signoff/pilark/spec/lane/ss/eye_slice_a.npz docs/eye_ss.png
	$(PY) -m pilark.docs.plots margin build/signoff/pilark/spec/lane/ss/eye_slice_a.npz docs/margin_ss.png
	$(PY) -m pilark.docs.plot_training training build/signoff/pilark/spec/model/tt/train/train_result.npz docs/training.png
	$(PY) -m pilark.docs.plots bathtub build/signoff/pilark/spec/model/tt/stateye_nominal.npz build/signoff/pilark/spec/lane/tt/eye_slice_a.npz docs/bathtub_tt.png

clean:
	rm -rf build
