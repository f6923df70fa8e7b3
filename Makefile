# ---------------------------------------------------------------------------
# Makefile             kinphase build, tests and benches
# ---------------------------------------------------------------------------

CORNER  ?= tt
JOBS    ?= $(shell nproc)
SIGNOFF ?= signoff
CONFIG  := signoff/kinphase.toml
KPMEAS  := build/tools/kpmeas

.PHONY: all tools test bench loop start-flip signoff check clean

all: tools

# ---------------------------------------------------------------------------
# Measurement code
# ---------------------------------------------------------------------------

tools: $(KPMEAS)

$(KPMEAS): $(wildcard tools/*.cpp tools/*.hpp tools/tests/*.cpp tools/tests/*.hpp) tools/CMakeLists.txt
	cmake -S tools -B build/tools -DCMAKE_BUILD_TYPE=Release >/dev/null
	cmake --build build/tools -j $(JOBS)

test: tools
	ctest --test-dir build/tools --output-on-failure
	@mkdir -p build
	@! bench/run.sh loop nokit 2> build/refused-corner.txt
	@grep -qx 'corner.py: no corner nokit; the corners are .*' build/refused-corner.txt
	@echo "bench/run.sh refuses an unknown corner"

# ---------------------------------------------------------------------------
# Benches
# ---------------------------------------------------------------------------

# One command bench by hand, on the leaf files: make bench BENCH=pump CORNER=ss
bench: tools
	bench/run.sh $(BENCH) $(CORNER) $(AT)

# Closed loop on transistors at one corner, the sign-off bench run by hand
loop: tools
	bench/run.sh loop $(CORNER)

# Second start run with the input phase flipped, so that in_n's edge comes first
start-flip: tools
	@echo "run: loop at $(CORNER) with ck_p and ck_n swapped, source: schematic"
	bench/run.sh loop $(CORNER) flip=1

signoff: tools
	$(SIGNOFF) run $(CONFIG) -j $(JOBS)

clean:
	rm -rf build

# ---------------------------------------------------------------------------
# Everything CI runs: unit tests, then sign-off (fails only on SIGNOFF FAIL)
# ---------------------------------------------------------------------------

check: test
	$(SIGNOFF) run $(CONFIG) -j $(JOBS)
