# Pilark: build, test and sign-off entry points.
#   make         build all from source (Python environment, channel netlist, sizing tables)
#   make test    install what the tests need and run them
#   make lane    run the transistor lane at the typical corner through the sign-off tool
#   make signoff the whole sign-off (every bench at every corner), as CI runs it
#   make plots   the committed plots (channel loss; the eye of the last tt lane run)
SHELL := /bin/bash
PY    := build/venv/bin/python
VENV  := build/venv/.installed

.PHONY: all venv channel sizing test lane signoff plots clean

all: venv channel sizing

$(VENV): requirements.txt
	python3 -m venv build/venv
	build/venv/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $(VENV)

venv: $(VENV)

build/channel/channel.sp: pilark/channel.py $(VENV)
	mkdir -p build/channel
	$(PY) -m pilark.channel --spice $@

channel: build/channel/channel.sp

build/sizing/.done: pilark/sizing.py $(VENV)
	$(PY) -m pilark.sizing --out build/sizing
	touch $@

sizing: build/sizing/.done

test: $(VENV)
	$(PY) -m pytest -q tests

lane: $(VENV)
	signoff sim signoff/pilark.toml lane --corner tt

signoff: all
	signoff run signoff/pilark.toml

plots: $(VENV)
	$(PY) -m pilark.channel --plot docs/channel_loss.png
	$(PY) -m pilark.plots eye build/signoff/pilark.sim.lane/spec/lane/tt/eye_slice_a.npz docs/eye_tt.png

clean:
	rm -rf build
