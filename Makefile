# ---------------------------------------------------------------------------
# Makefile             kinphase build, tests and benches
# ---------------------------------------------------------------------------

CORNER  ?= tt
JOBS    ?= $(shell nproc)
RUNS    ?= $(shell echo $$(( 4 * $$(nproc) )))
SIGNOFF ?= signoff
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIG  := signoff/kinphase.toml
KPMEAS  := build/tools/kpmeas
KPMODEL := build/model/kpmodel

.PHONY: all tools model regmap test lint logic logic-check harmonic-check flow flow-retime bench loop start-flip mc200 lane-mc200 margin-run plots model-tables wire2x crossings tolerances signoff check clean

all: tools model

# ---------------------------------------------------------------------------
# Measurement code
# ---------------------------------------------------------------------------

tools: $(KPMEAS)

$(KPMEAS): $(wildcard tools/*.cpp tools/*.hpp tools/tests/*.cpp tools/tests/*.hpp) tools/CMakeLists.txt
	cmake -S tools -B build/tools -DCMAKE_BUILD_TYPE=Release >/dev/null
	cmake --build build/tools -j $(JOBS)

# ---------------------------------------------------------------------------
# Model around the Verilated logic
# ---------------------------------------------------------------------------

model: $(KPMODEL)

$(KPMODEL): $(wildcard model/*.cpp model/*.hpp model/tests/*.cpp rtl/*.sv) model/CMakeLists.txt
	cmake -S model -B build/model -DCMAKE_BUILD_TYPE=Release >/dev/null
	cmake --build build/model -j $(JOBS)

# ---------------------------------------------------------------------------
# Unit tests and logic checks
# ---------------------------------------------------------------------------

test: tools model
	ctest --test-dir build/tools --output-on-failure
	ctest --test-dir build/model --output-on-failure
	cmake -S sw -B build/sw -DCMAKE_BUILD_TYPE=Release >/dev/null
	cmake --build build/sw -j $(JOBS)
	ctest --test-dir build/sw --output-on-failure
	@mkdir -p build
	@! bench/run.sh loop nokit 2> build/refused-corner.txt
	@grep -qx 'corner.py: no corner nokit; the corners are .*' build/refused-corner.txt
	@echo "bench/run.sh refuses an unknown corner"

# C++ register map header, written again from the package
regmap:
	python3 sw/regmap.py rtl/kinphase_pkg.sv --out sw/kinphase_regs.hpp

# Lint of the RTL (Verilator, Icarus, Yosys) and its directed testbenches
lint:
	bench/logic/lint.sh
	bench/logic/units.sh

# Self-checking logic bench around the model, and the reset test
logic:
	bash bench/logic.sh

# The logic bench, failing on any failed case other than a listed miss (the
# test of the logic's planted fault)
logic-check:
	bash bench/logic.sh | awk '{ print } $$0 == "failures = 0" { clean = 1 } END { exit !clean }'

# The harmonic bench at ss, tt and ff, failing on any misread or a bench that
# stops (the test of the sampler's planted fault). It calls bench/run.sh
# directly, so that a copied tree uses the kpmeas it carries.
harmonic-check:
	@for corner in ss tt ff; do \
	    bench/run.sh harmonic $$corner > build/harmonic-check-$$corner.txt 2>&1; status=$$?; \
	    misread=$$(awk '$$1 == "misread" && $$2 == "=" { print $$3 }' build/harmonic-check-$$corner.txt); \
	    if [ "$$status" = 0 ] && [ "$$misread" = 0 ]; then continue; fi; \
	    case "$$misread" in \
	        [1-9]*) echo "harmonic-check: $$corner misread $$misread readings" ;; \
	        *)      echo "harmonic-check: $$corner stopped without a misread count" ;; \
	    esac; \
	    exit 1; \
	done; \
	echo "harmonic-check: no misread at ss, tt and ff"

# The logic's OpenROAD flow on asap7 in a folder under $TMPDIR, with its
# figures; FLOW_THREADS=2 by default, reports and the routed layout in
# build/flow. Sign-off runs it as the bench "flow".
flow:
	bash flow/run.sh

# The routed layout that the flow kept, timed again with this tree's SDC,
# failing on a negative setup or hold slack or a timing run that stops (the
# test of the flow's planted fault)
flow-retime:
	@mkdir -p build
	@if ! FLOW_THREADS=1 SIGNOFF_DIR=build/flow-retime bash flow/run.sh retime > build/flow-retime.txt 2>&1; then \
	    cat build/flow-retime.txt; echo "flow-retime: the timing run stopped"; exit 1; \
	fi
	@awk '$$2 == "=" && ($$1 == "setup_slack_ps" || $$1 == "hold_slack_ps") { seen[$$1] = 1; \
	        if ($$3 + 0 < 0) { sub(/_slack_ps/, "", $$1); printf "flow-retime: %s slack %s ps\n", $$1, $$3; bad = 1 } } \
	    END { if (!seen["setup_slack_ps"] || !seen["hold_slack_ps"]) { print "flow-retime: no slack figure"; exit 1 } \
	          if (bad) exit 1; print "flow-retime: setup and hold slack at or above 0" }' build/flow-retime.txt

# ---------------------------------------------------------------------------
# Benches
# ---------------------------------------------------------------------------

# One command bench by hand, on the leaf files: make bench BENCH=pump CORNER=ss
bench: tools model
	bench/run.sh $(BENCH) $(CORNER) $(AT)

# Closed loop on transistors at one corner, through signoff's own netlist
loop: tools model
	$(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER)

# Second start run with the input phase flipped, so that in_n's edge comes first
start-flip: tools model
	@echo "run: loop at $(CORNER) with ck_p and ck_n swapped, source: schematic"
	bench/run.sh loop $(CORNER) flip=1

# Tap spacing with 200 mismatch seeds at ss, the recorded run of line_mc
mc200: tools
	bench/run.sh line_mc ss mc_seeds=200

# Lane duty after trim with 200 mismatch seeds at ss, the recorded run of lane_mc
lane-mc200: tools
	bench/run.sh lane_mc ss mc_seeds=200 mc_jobs=$(JOBS)

# Margin-test burst of four periods two codes short and its stretch on the
# transistor lane, the recorded run of the margin-test mode
margin-run: tools
	bench/run.sh margin $(CORNER)

# Datasheet plots: tuning curves and phase noise by source from the last
# make signoff in this tree (PLOT_RUN) or a CI clone's run folder, the lock
# transient from a loop bench run at tt (LOCK_RUN, bench/run.sh loop tt) and
# the routed logic from the layout that the last flow run kept
PLOT_RUN    ?= build/signoff/kinphase/spec
PLOT_LABEL  ?= line bench, make signoff in this tree, schematic
PHASE_RUN   ?= $(PLOT_RUN)/jitter/tt
PHASE_LABEL ?= jitter bench at tt, make signoff in this tree, schematic
LOCK_RUN    ?= build/run/loop-tt
LOCK_LABEL  ?= loop bench lock run, bench/run.sh loop tt in this tree, schematic

plots:
	python3 doc/plots/tuning.py $(PLOT_RUN)/line "$(PLOT_LABEL)" doc/plots/tuning.png
	python3 doc/plots/phase_noise.py $(PHASE_RUN) "$(PHASE_LABEL)" doc/plots/phase_noise.png
	python3 doc/plots/lock.py $(LOCK_RUN) "$(LOCK_LABEL)" doc/plots/lock.png
	$(PYTHON_EXE) doc/plots/layout.py build/flow/layout/6_final.gds "routed logic, make flow" doc/plots/layout.png

# Every bench with corners at doubled wire loads, at tt, ss and ff, and the
# datasheet's table of every binding row at both wire loads (doc/wire2x.rst).
# It reads the wire = 1 figures of the last make signoff in this tree.
wire2x: tools model
	bash bench/wire2x.sh

# Block benches at the four corner crossings, outside CI, into doc/crossings.rst
CROSSING_JOBS ?= 2

crossings: tools model
	@echo "run: block benches at the corner crossings, source: schematic"
	CROSSING_JOBS=$(CROSSING_JOBS) bash bench/crossings.sh

# Newton tolerance study of the judged benches, into build/tolerances/table.md
TOLERANCE_RUNS ?= loop:tt loop:ss loop:ff line:tt line:ss line:ff lane_mc:ss

tolerances: tools model
	@echo "run: tolerance study of $(TOLERANCE_RUNS), source: schematic"
	bash bench/tolerances.sh $(TOLERANCE_RUNS)

# Model tables of every corner, characterised from the schematic by the model bench
model-tables: tools model
	for corner in tt ss ff; do \
	    CHARACTERISE_COMMAND="make model-tables" bench/run.sh model $$corner || exit 1; \
	    cp build/run/model-$$corner/tables/*.tsv tests/cases/model/$$corner/ || exit 1; \
	done

signoff: tools model
	$(SIGNOFF) run $(CONFIG) -j $(RUNS)

clean:
	rm -rf build

# ---------------------------------------------------------------------------
# Everything CI runs: unit tests, then sign-off (fails only on SIGNOFF FAIL)
# ---------------------------------------------------------------------------

# Every bench and corner starts at once, and their ngspice runs share one
# slot a core in order of each bench's longest chain (bench/simulate.sh,
# signoff/kinphase.toml), so the loop at tt starts first.
check: test
	$(SIGNOFF) run $(CONFIG) -j $(RUNS)
