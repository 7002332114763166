# Kauri receiver

PYTHON := .venv/bin/python
CONFIG := signoff/kauri.toml
RUNS := build/signoff/kauri.sim

.PHONY: lane test detector plots

# Set up the Python environment
.venv/ready: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --quiet -r requirements.txt
	touch $@

# Run the transistor lane at tt and draw its eye
lane: .venv/ready
	signoff sim $(CONFIG) lane --corner tt
	$(PYTHON) benches/plots.py eye $(RUNS).lane/spec/lane/tt doc/plots/eye_tt.png

# Run the detector model at tt and draw its response
detector: .venv/ready
	signoff sim $(CONFIG) detector --corner tt
	$(PYTHON) benches/plots.py detector $(RUNS).detector/spec/detector/tt doc/plots/detector_tt.png

plots: lane detector

# Test the measurements, then sign off
test: .venv/ready
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG)
