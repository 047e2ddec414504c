PYTHON ?= python3
CORNER ?= tt
JOBS ?= 1
export PYTHONDONTWRITEBYTECODE = 1

COMMIT := $(shell git rev-parse --short HEAD 2>/dev/null || echo uncommitted)

.PHONY: all deps lock lock-plot osc model lock-deck logic bringup synth test pytest signoff pending svmodel detector-gain ring-op deadzone lpf-preset divider tuning crossings ring-start noise-plot iq window dtc timer power flow wireload clean

all: lock

deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

lock: deps
	OBELIQ_CORNER=tt $(PYTHON) benches/loop.py build/lock/tt --run "make lock at $(COMMIT)"
	@echo "plot: build/lock/tt/lock.png"

lock-plot: deps
	OBELIQ_CORNER=tt $(PYTHON) benches/loop.py build/lock/tt --plot plots/lock_tt.png \
		--run "make lock-plot at $(COMMIT)"

osc: deps
	OBELIQ_CORNER=$(CORNER) $(PYTHON) benches/osc.py build/osc/$(CORNER)

iq: deps
	OBELIQ_CORNER=$(CORNER) $(PYTHON) benches/iq.py build/iq/$(CORNER)

model: deps
	OBELIQ_CORNER=$(CORNER) $(PYTHON) benches/model_bench.py build/model/$(CORNER)

lock-deck: deps
	OBELIQ_CORNER=$(CORNER) $(PYTHON) benches/lock_deck.py build/lock_deck/$(CORNER)

bringup:
	sh bringup/build.sh build/bringup/libobeliq_bringup.so

logic: deps bringup
	$(PYTHON) benches/logic/runner.py logic build/logic

detector-gain: deps
	OBELIQ_CORNER=$(CORNER) $(PYTHON) benches/detector_gain.py build/detector_gain/$(CORNER)

svmodel: deps
	$(PYTHON) benches/svmodel.py build/svmodel

synth:
	$(PYTHON) benches/logic/synth.py build/synth

tuning: deps
	OBELIQ_CORNER=tt $(PYTHON) benches/osc.py build/osc/tuning --csv build/osc/tuning/tuning.csv
	$(PYTHON) benches/plot_tuning.py build/osc/tuning/tuning.csv --run "make tuning at $(COMMIT)" \
		--out plots/tuning_tt.png

noise-plot: deps
	OBELIQ_CORNER=tt $(PYTHON) benches/model_bench.py build/model/tt
	$(PYTHON) benches/plot_noise.py build/model/tt/noise/spectra.json --run "make noise-plot at $(COMMIT)" \
		--out plots/phase_noise_tt.png

test: deps pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: pending
	@start=$$(date +%s); signoff run signoff/obeliq.toml; status=$$?; \
	echo "sign-off wall time: $$(( $$(date +%s) - start )) s"; \
	echo "sign-off CPU time of the shell and its children, user and system (times):"; times; exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

ring-op: deps
	$(PYTHON) benches/ring_op.py build/ring_op

ring-start: deps
	for corner in tt ss ff; do \
		OBELIQ_CORNER=$$corner $(PYTHON) benches/ring_start.py build/ring_start/$$corner || exit 1; \
	done
	OBELIQ_CORNER=ss OBELIQ_TEMP=-40 OBELIQ_VDD=0.665 $(PYTHON) benches/ring_start.py build/ring_start/ss_cold
	OBELIQ_CORNER=ff OBELIQ_TEMP=125 OBELIQ_VDD=0.665 $(PYTHON) benches/ring_start.py build/ring_start/ff_hot_low
	OBELIQ_CORNER=ss OBELIQ_RFACTOR=0.8 OBELIQ_CFACTOR=0.8 $(PYTHON) benches/ring_start.py build/ring_start/ss_rc_low
	OBELIQ_CORNER=ff OBELIQ_RFACTOR=1.2 OBELIQ_CFACTOR=1.2 $(PYTHON) benches/ring_start.py build/ring_start/ff_rc_high

deadzone: deps
	$(PYTHON) benches/fll_deadzone.py build/deadzone tt ss ff

lpf-preset: deps
	for corner in tt ss ff; do \
		LPF_FOLDER=build/lpf_preset/$$corner OBELIQ_CORNER=$$corner $(PYTHON) benches/lpf_preset.py || exit 1; \
	done

window: deps
	OBELIQ_CORNER=$(CORNER) $(PYTHON) benches/window.py build/window/$(CORNER)

.PHONY: near-margin
near-margin: deps
	OBELIQ_CORNER=$(CORNER) $(PYTHON) benches/near_margin.py build/near_margin/$(CORNER)

dtc: deps
	OBELIQ_CORNER=$(CORNER) python3 benches/dtc.py build/dtc/$(CORNER)

.PHONY: dtc-seeds
dtc-seeds: deps
	OBELIQ_CORNER=$(CORNER) python3 benches/dtc.py build/dtc-seeds/$(CORNER) --seeds 30 --all-codes

timer: deps
	OBELIQ_CORNER=$(CORNER) $(PYTHON) benches/timer.py build/timer/$(CORNER)

divider: deps
	for corner in tt ss ff; do \
		OBELIQ_RUN=build/divider OBELIQ_CORNER=$$corner $(PYTHON) benches/divider.py || exit 1; \
	done

wireload: deps
	$(PYTHON) benches/wireload.py build/wireload --jobs $(JOBS) --run "make wireload" \
		$(if $(REFERENCE),--reference $(REFERENCE))

crossings: deps
	$(PYTHON) benches/crossings.py build/crossings --jobs $(JOBS) --run "make crossings"

flow: deps
	$(PYTHON) benches/flow.py build/flow
	$(PYTHON) benches/plot_layout.py build/flow/orfs/results/asap7/obeliq/base/6_final.gds \
		--run "make flow at $(COMMIT)"

power: deps
	OBELIQ_CORNER=$(CORNER) $(PYTHON) benches/power.py build/power/$(CORNER) --run "make power at $(COMMIT)"

clean:
	rm -rf build spec
