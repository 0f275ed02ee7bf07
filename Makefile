# Thule-ref: build, test and sign-off.
#   make demo    the whole self-test at typical: prints VREF and the verdict
#   make test    what CI runs: builds from source (sequencer, layout), unit tests, RTL bench,
#                sign-off of every configuration in signoff/, the datasheet's generator on
#                that run (build/datasheet/), open items
#   make datasheet RUN=... RUN_NAME=...  docs/datasheet.md and its plots from one named run
#   make faults  the fault-injection run on its own (writes build/faults/)
#   make blocks  the op-amp's and the monitor's block benches at tt (plain ngspice, build/blocks/)
#   make crossings  the shortest benches at the specification's crossings (outside CI), recorded
#                in docs/crossings.md, misses too
#   make seeds   200 seeds of the start-up after the 1 ms ramp and 50 of the self-test at ss and sf,
#                -40 C, passives low, both supplies (outside CI), recorded in docs/seeds.md
#   make seq-trace  the sequencer's netlist alone in transistors, its flip-flops compared cycle by
#                cycle with the same netlist's Icarus run (outside CI: about an hour; docs/seq_trace.md)
#   make headroom  the mirror legs' saturation margins at the 40 crossings (schematic leaves,
#                outside CI), recorded in docs/headroom.md
SHELL := /bin/bash
PYTHON ?= python3
export TMPDIR ?= /tmp

.PHONY: release all test demo unit signoff pending faults blocks crossings seeds headroom seq-trace datasheet clean

all: seq

include mk/seq.mk
include mk/layout.mk
include mk/datasheet.mk

unit:
	$(PYTHON) -m pytest -q tests

# signoff run ends SIGNOFF PASS, OPEN (all that failed is in signoff/pending) or FAIL;
# only SIGNOFF PASS is signed off.
signoff: seq layout
	signoff run signoff/bgr.toml
	signoff run signoff/thule.toml

pending:
	@echo "== signoff/pending: open items (rows not met, parts not built yet)"
	@cat signoff/pending

# Every configuration in signoff/ is run, whatever the verdict of the one before; signoff/pending
# is printed whatever the verdicts.
# The datasheet's generator then runs on the same run (into build/datasheet/, not docs/): a run
# whose data leave a hole in the datasheet fails here too.
test: seq layout unit rtl-test
	@rc=0; for c in signoff/bgr.toml signoff/thule.toml; do signoff run $$c || rc=1; done; \
	mkdir -p build/datasheet && cp docs/bgr_layout.png build/datasheet/ && \
	$(PYTHON) tools/datasheet.py --name "the run of make test" --out build/datasheet/datasheet.md \
	  build/signoff/thule || rc=1; \
	$(MAKE) --no-print-directory pending; exit $$rc

demo: seq layout
	signoff sim signoff/thule.toml selftest --corner tt --samples 0 | tee build/demo.log
	@grep -E "vref_end_v|pass=" build/demo.log >/dev/null || { echo "demo: no verdict printed"; exit 1; }

faults: seq layout
	$(PYTHON) tools/faults.py --out build/faults

blocks:
	@mkdir -p build/blocks
	cd build/blocks && ngspice -b ../../benches/opamp.sp > opamp.log 2>&1 && grep -E "^[a-z_0-9]+ = " opamp.log
	cd build/blocks && ngspice -b ../../benches/trip.sp > trip.log 2>&1 && grep -E "^[a-z_0-9]+ = " trip.log

# The start-up's release against the core's turn-over (docs/startup.md); regenerates docs/plot_release.png.
release:
	@mkdir -p build/blocks
	cd build/blocks && ngspice -b ../../benches/release.sp > release.log 2>&1
	$(PYTHON) tools/release.py --dir build/blocks --png docs/plot_release.png
	@# the same bench at the five device corners and both supply ends: its deck with the corner,
	@# the supply and the sweep's start replaced, one folder each under build/blocks
	@for c in tt ss ff sf fs; do for v in 1.62 1.98; do d=build/blocks/release_$${c}_$$v; mkdir -p $$d; \
	  sed -e "s/sky130.lib.spice tt/sky130.lib.spice $$c/" -e "s/^\.param vdd=1.8/.param vdd=$$v/" \
	      -e "s/^dc VG 1.8 /dc VG $$v /" -e "s#\.\./\.\./cells#../../../cells#" benches/release.sp > $$d/release.sp; \
	  { grep -q "sky130.lib.spice $$c$$" $$d/release.sp && grep -q "^\.param vdd=$$v$$" $$d/release.sp \
	    && [ $$(grep -c "^dc VG $$v " $$d/release.sp) = 3 ]; } || { echo "release: $$d/release.sp not rewritten"; exit 1; }; \
	  (cd $$d && ngspice -b release.sp > release.log 2>&1) || exit 1; \
	  r=$$($(PYTHON) tools/release.py --dir $$d) || exit 1; echo "$$c $$v V: $$(echo $$r)"; done; done

# The crossing run's verdict is its exit status; its figures are recorded whatever it is.
crossings: seq layout
	@rc=0; signoff run crossings/crossings.toml || rc=$$?; \
	$(PYTHON) tools/results.py --config crossings/crossings.toml \
	  --values build/signoff/crossings/spec/values.csv --readme docs/crossings.md --cases \
	  --run "the crossing run \`make crossings\` of commit $$(git rev-parse --short HEAD) ($$(date +%F)): bgr's four leaves extracted (netlist: configured), the window monitor's schematic" \
	  || rc=1; exit $$rc

seeds: seq layout
	@rc=0; signoff run crossings/seeds.toml || rc=$$?; \
	$(PYTHON) tools/results.py --config crossings/seeds.toml \
	  --values build/signoff/seeds/spec/values.csv --readme docs/seeds.md --cases \
	  --run "the seed run \`make seeds\` of commit $$(git rev-parse --short HEAD) ($$(date +%F)): bgr's four leaves extracted (netlist: configured), the window monitor's schematic" \
	  || rc=1; exit $$rc

headroom: seq
	@rc=0; signoff run crossings/headroom.toml || rc=$$?; \
	$(PYTHON) tools/results.py --config crossings/headroom.toml \
	  --values build/signoff/headroom/spec/values.csv --readme docs/headroom.md --cases \
	  --run "the headroom run \`make headroom\` of commit $$(git rev-parse --short HEAD) ($$(date +%F)): bgr's four leaves as schematics" \
	  || rc=1; exit $$rc

# The sequencer's netlist in transistors against its own Icarus run (design review R19): the
# comparison's exit status is the target's.
SC_V := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
seq-trace: seq
	@mkdir -p build/seqtrace
	cd build/seqtrace && ngspice -b ../../benches/seq_trace.sp > seq_trace.log 2>&1 && grep -q "seq_trace: written" seq_trace.log
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o build/seqtrace/trace.vvp $(SC_V)/primitives.v \
	  $(SC_V)/sky130_fd_sc_hd.v build/seq/thule_seq.v tests/rtl/tb_seq_trace.sv
	vvp -n build/seqtrace/trace.vvp > build/seqtrace/icarus.txt
	$(PYTHON) tools/seq_trace.py --spice build/seqtrace/seqtrace.dat --icarus build/seqtrace/icarus.txt

clean:
	rm -rf build
