PYTHON ?= python3
CORNER ?= tt
export PYTHONDONTWRITEBYTECODE = 1

COMMIT := $(shell git rev-parse --short HEAD 2>/dev/null || echo uncommitted)

.PHONY: all deps lock osc model logic bringup synth test pytest signoff pending ring-op deadzone lpf-preset divider window timer tuning clean

all: lock

deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

lock: deps
	OBELIQ_CORNER=tt $(PYTHON) benches/loop.py loop build/lock/tt --plot plots/lock_tt.png \
		--run "make lock at $(COMMIT)"

osc: deps
	OBELIQ_CORNER=$(CORNER) $(PYTHON) benches/osc.py build/osc/$(CORNER)

model: deps
	OBELIQ_CORNER=$(CORNER) $(PYTHON) benches/loop.py model build/model/$(CORNER)

bringup:
	sh bringup/build.sh build/bringup/libobeliq_bringup.so

logic: deps bringup
	$(PYTHON) benches/logic/runner.py logic build/logic

synth:
	$(PYTHON) benches/logic/synth.py build/synth

tuning: deps
	OBELIQ_CORNER=tt $(PYTHON) benches/osc.py build/osc/tuning --csv build/osc/tuning/tuning.csv
	$(PYTHON) benches/plot_tuning.py build/osc/tuning/tuning.csv --run "make tuning at $(COMMIT)" \
		--out plots/tuning_tt.png

test: deps pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: pending
	@start=$$(date +%s); signoff run signoff/obeliq.toml; status=$$?; \
	echo "sign-off wall time: $$(( $$(date +%s) - start )) s"; exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

ring-op: deps
	$(PYTHON) benches/ring_op.py build/ring_op

deadzone: deps
	$(PYTHON) benches/fll_deadzone.py build/deadzone tt ss ff

lpf-preset: deps
	for corner in tt ss ff; do \
		LPF_FOLDER=build/lpf_preset/$$corner OBELIQ_CORNER=$$corner $(PYTHON) benches/lpf_preset.py || exit 1; \
	done

window: deps
	OBELIQ_CORNER=$(CORNER) $(PYTHON) benches/window.py build/window/$(CORNER)

timer: deps
	OBELIQ_CORNER=$(CORNER) $(PYTHON) benches/timer.py build/timer/$(CORNER)

divider: deps
	for corner in tt ss ff; do \
		OBELIQ_RUN=build/divider OBELIQ_CORNER=$$corner $(PYTHON) benches/divider.py || exit 1; \
	done

clean:
	rm -rf build spec
