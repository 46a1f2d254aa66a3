CORNER ?= tt
PYTHON ?= python3
JOBS ?= 2
BENCHES := band rx obuf div16 coldstart rdac ldo_step psrr detector comparator duty pi spacing flsamp cosim_check model noise reset

.PHONY: all loop loop-trims signoff rtl test ci clean datasheet flow flow-drc wireloads $(BENCHES)

all: loop

loop: rtl
	signoff sim signoff/habqdll.toml loop --corner $(CORNER)

# settled tap error with the offset trim alone and with the swap trim, at tt
loop-trims: rtl
	HABQDLL_CORNER=tt HABQDLL_LOOP_TRIM=offset $(PYTHON) benches/loop.py
	HABQDLL_CORNER=tt $(PYTHON) benches/loop.py

$(BENCHES):
	HABQDLL_CORNER=$(CORNER) $(PYTHON) benches/$@.py

# the logic through the stock OpenROAD flow, work files in build/flow
flow:
	$(PYTHON) flow/run.py

# the flow with the platform's KLayout DRC deck on its GDS, outside CI for its run time
flow-drc:
	$(PYTHON) flow/run.py --drc

# the logic bench, named apart from the rtl target that compiles the logic
.PHONY: rtl-bench
rtl-bench: rtl
	$(PYTHON) benches/rtl.py

# timing diagrams of the logic for doc/logic.rst, from the trace cases of rtl/tb/trace_cases.py
.PHONY: timing-diagrams
timing-diagrams:
	$(PYTHON) scripts/timing_diagrams.py --out doc/timing --folder build/timing

spacing30:
	HABQDLL_CORNER=$(CORNER) $(PYTHON) benches/spacing.py --seeds 30

.PHONY: model-params

# the model fit of each corner with its random-jitter estimate beside it (<corner>_jitter.json), as the
# package carries them; benches/model.py --check compares fresh runs with the committed tt fit
model-params:
	mkdir -p habqdll/params
	for corner in tt ss ff; do \
		HABQDLL_CORNER=$$corner $(PYTHON) benches/model.py --save habqdll/params/$$corner.json > /dev/null || exit 1; \
	done

.PHONY: rdac30

rdac30:
	HABQDLL_CORNER=$(CORNER) HABQDLL_SEEDS=30 $(PYTHON) benches/rdac.py

.PHONY: detector-mismatch detector-mismatch30 detector-mismatch-second detector-top

# detector mismatch run with the calibration of every seed
detector-mismatch:
	HABQDLL_CORNER=$(CORNER) $(PYTHON) benches/detector.py mismatch 12

detector-mismatch30:
	HABQDLL_CORNER=$(CORNER) $(PYTHON) benches/detector.py mismatch 30

# the second set of draws, seeds 1001 to 1012
detector-mismatch-second:
	HABQDLL_CORNER=$(CORNER) $(PYTHON) benches/detector.py mismatch second

# detector slopes of the whole IP open-loop four codes either side of lock, against the detector bench's
detector-top:
	HABQDLL_CORNER=$(CORNER) $(PYTHON) benches/detector_top.py

# each block's shortest bench at the four crossings of process, temperature, supply and passives
.PHONY: crossings
crossings:
	$(PYTHON) scripts/crossings.py --jobs $(JOBS)

rtl:
	$(MAKE) -C rtl lint
	$(PYTHON) rtl/build.py build/rtl 121 0 > /dev/null

test:
	$(PYTHON) -m pytest -q tests

# every transistor bench at its corners with twice the wire load, against a nominal signoff report
JOBS ?= 1
NOMINAL ?= build/signoff/habqdll/report.json
NOMINAL_RUN ?= signoff run of $(NOMINAL)
wireloads: rtl
	$(PYTHON) scripts/wireloads.py --jobs $(JOBS) --nominal $(NOMINAL) --nominal-run "$(NOMINAL_RUN)" \
		$(if $(NOMINAL_VALUES),--nominal-values $(NOMINAL_VALUES)) $(WIRELOADS_FLAGS)

signoff: rtl
	signoff run signoff/habqdll.toml

# figures of the datasheet and the README from a sign-off report, with spec/values.csv beside it
REPORT ?= build/signoff/habqdll/report.json
RUN ?=

datasheet:
	@test -n "$(RUN)" || { echo "RUN must name the run that made $(REPORT)"; exit 1; }
	$(PYTHON) scripts/block_diagram.py doc/block_diagram.png
	$(PYTHON) scripts/area.py --rst doc/datasheet_area.rst
	$(PYTHON) scripts/datasheet_figures.py $(REPORT) --run "$(RUN)" --output doc/datasheet_figures.rst --readme README.md

ci:
	bash .ci/run

clean:
	rm -rf build
