# Kauri receiver

PYTHON := .venv/bin/python
CONFIG := signoff/kauri.toml
RUNS := build/signoff/kauri.sim

# One thread a process: the sign-off runs benches on every core at once, and a BLAS that spreads each small fit over
# all of them spins through several times the CPU time of one thread
export OPENBLAS_NUM_THREADS := 1
export OMP_NUM_THREADS := 1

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

# Run each block's shortest bench at the crossed corners, outside CI, and write doc/crossed_corners.md
.PHONY: crossed
crossed: .venv/ready
	$(PYTHON) benches/crossed.py

# Run the lane and the block benches at one and two times the wire load, outside CI, and write doc/wireload.md
WIRELOAD_CORNERS ?= tt ss_cold ss_hot ff_cold ff_hot
WIRELOAD_JOBS ?= 4
.PHONY: wireload
wireload: .venv/ready
	$(PYTHON) benches/wireload.py --jobs $(WIRELOAD_JOBS) --corners $(WIRELOAD_CORNERS)

# Compare the lane at its own time step with a 1 ps step, on the same codes, into doc/lane_step.md
LANE_STEP_CORNERS ?= tt ss_cold ss_hot ff_cold ff_hot
LANE_STEP_JOBS ?= 5
.PHONY: lane-step
lane-step: .venv/ready
	$(PYTHON) benches/lane_step.py --jobs $(LANE_STEP_JOBS) --corners $(LANE_STEP_CORNERS)

# Measure, fit and run the lane model at the corner of a signoff run folder, against its lane if it holds one
.PHONY: model-check
model-check: .venv/ready
	$(PYTHON) -m model.run $(FOLDER)

# Train the logic on the lane model at tt and draw its codes and window errors against time. `signoff sim` exits
# non-zero on a missed row too, so a run that left its training result goes on; one that failed leaves none
.PHONY: train
train: .venv/ready
	rm -rf build/train
	signoff sim $(CONFIG) model --corner tt --out build/train \
		|| test -f build/train/spec/model/tt/training/training_result.json
	$(PYTHON) benches/training.py --plot build/train/spec/model/tt/training/training_result.json doc/plots/training_tt.png

# Train the logic on the lane model at a corner, run its margin scan through the registers, and draw the eye's
# contour and bathtub beside the model's BER estimate into doc/plots and doc/scan.md, past missed rows as above
SCAN_CORNER ?= tt
SCAN_OUT ?= build/scan
.PHONY: scan
scan: .venv/ready
	rm -rf $(SCAN_OUT)/$(SCAN_CORNER)
	signoff sim $(CONFIG) model --corner $(SCAN_CORNER) --out $(SCAN_OUT)/$(SCAN_CORNER) \
		|| test -f $(SCAN_OUT)/$(SCAN_CORNER)/spec/model/$(SCAN_CORNER)/training/training_result.json
	$(PYTHON) benches/scan.py $(SCAN_OUT)/$(SCAN_CORNER)/spec/model/$(SCAN_CORNER) --corner $(SCAN_CORNER)

# Write doc/datasheet.md from a sign-off run's folder, by default the last `signoff run`, which runs first if it
# left no report
REPORT ?= build/signoff/kauri
.PHONY: datasheet
datasheet: .venv/ready $(REPORT)/report.json
	$(PYTHON) doc/datasheet.py $(REPORT)

# A run whose verdict fails still leaves its report, and the datasheet names that verdict; a run that leaves no
# report fails here
build/signoff/kauri/report.json: .venv/ready
	signoff run $(CONFIG) || test -f $@

# Run the logic through the OpenROAD flow, as the flow bench does in CI, and copy its picture of the routed block
# into doc/plots/flow_routed.png
FLOW_OUT ?= build/flow
.PHONY: flow
flow: .venv/ready
	signoff sim $(CONFIG) flow --corner tt --out $(FLOW_OUT)
	cp $(FLOW_OUT)/spec/flow/tt/flow_routed.png doc/plots/flow_routed.png

# Bound the Q at the LA's input that the TIA allows behind an ideal equaliser, from the model bench's block data of
# a signoff run at each corner, into doc/bound.md
BOUND_RUNS ?= $(REPORT)/spec/model
BOUND_RUN ?= the run in $(BOUND_RUNS)
.PHONY: bound
bound: .venv/ready
	$(PYTHON) benches/bound.py --folder $(BOUND_RUNS) --run "$(BOUND_RUN)" --doc doc/bound.md
