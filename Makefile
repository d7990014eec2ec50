# daybreak-flash: 16 Gb/s NRZ receiver slice on ASAP7 at 0.7 V.
#   make lane    the lane on transistors at the typical corner, through signoff sim
#   make check   the unit tests, then the whole signoff run
#   make test    the unit tests alone
#   make plots   the committed PNG plots (doc/), from the lane run that make lane left

PY      := .venv/bin/python
SIGNOFF := signoff
export PDK_ROOT ?= /opt/pdk
export TMPDIR ?= /tmp

.PHONY: venv lane check test signoff plots clean

venv: .venv/.done
.venv/.done: requirements.txt
	python3 -m venv .venv
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -r requirements.txt
	touch $@

lane: venv
	$(SIGNOFF) sim signoff/rx.toml lane --corner tt

test: venv
	$(PY) -m pytest -q tests

signoff: venv
	$(SIGNOFF) run signoff/rx.toml

check: test signoff

LANE_RUN ?= build/signoff/rx.sim.lane/spec/lane/tt

plots: venv
	$(PY) -m model.channel --plot doc/channel_loss.png
	$(PY) -m model.plots eye $(LANE_RUN) doc/lane_eye_tt.png
	$(PY) -m model.plots bathtub $(LANE_RUN) doc/model_bathtub_tt.png
	$(PY) -m model.plots training $(LANE_RUN) doc/training_tt.png

clean:
	rm -rf build
