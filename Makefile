PYTHON ?= python3
CORNER ?= tt
export PYTHONDONTWRITEBYTECODE = 1

.PHONY: all lock osc model test pytest signoff pending ring-op deadzone lpf-preset divider crossings tuning clean

all: lock

lock:
	OBELIQ_CORNER=tt $(PYTHON) benches/loop.py loop build/lock/tt --plot plots/lock_tt.png

osc:
	OBELIQ_CORNER=$(CORNER) $(PYTHON) benches/osc.py build/osc/$(CORNER)

model:
	OBELIQ_CORNER=$(CORNER) $(PYTHON) benches/loop.py model build/model/$(CORNER)

tuning:
	OBELIQ_CORNER=tt $(PYTHON) benches/osc.py build/osc/tuning --csv build/osc/tuning/tuning.csv
	$(PYTHON) benches/plot_tuning.py build/osc/tuning/tuning.csv plots/tuning_tt.png

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: pending
	signoff run signoff/obeliq.toml

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

ring-op:
	$(PYTHON) benches/ring_op.py build/ring_op

deadzone:
	$(PYTHON) benches/fll_deadzone.py build/deadzone

lpf-preset:
	$(PYTHON) benches/lpf_preset.py build/lpf_preset

divider:
	for corner in tt ss ff; do OBELIQ_CORNER=$$corner $(PYTHON) benches/divider.py build/divider/$$corner || exit 1; done

clean:
	rm -rf build spec
