CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all test tools rtl prbs layout layout-png extract clean offset-split crossings extracted-runs flow overload-sweep selftest-low datasheet

all: tools rtl
	signoff sim signoff/pyrtia.toml chain --corner $(CORNER) --out build/main

test: tools rtl layout extract
	python3 -m pytest -q tests
	@status=0; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	$(MAKE) -s extracted-runs || status=1; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

# each receiver run's own netlist shows which drawn blocks came from their merged extraction
extracted-runs:
	python3 scripts/extracted_runs.py --runs build/signoff/pyrtia/spec $(foreach cell,$(DRAWN),--cell $(cell)=build/extracted/$(cell)_merged.spice)

tools:
	@test -n "$$PDK_ROOT" || { echo "error: PDK_ROOT is not set"; exit 1; }
	@test -d "$$PDK_ROOT/sky130A/libs.tech/combined" || { echo "error: kit sky130A not found under PDK_ROOT=$$PDK_ROOT"; exit 1; }
	@for tool in ngspice iverilog vvp magic netgen klayout yosys openroad sta magick signoff python3; do \
		command -v $$tool >/dev/null || { echo "error: $$tool not found on PATH"; exit 1; }; \
	done

rtl: build/selftest_seq.vvp build/rx_model_bench.vvp

build/selftest_seq.vvp: rtl/selftest_seq.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $<

build/rx_model_bench.vvp: model/rx_model.sv model/model_bench.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $^

DRAWN := tia_input tia_post tia_buffer offset_loop

layout: $(DRAWN:%=build/layout/%.gds)

# pictures of the drawn blocks for the documents, from scripts/layout_png.py
layout-png: layout
	$(PYTHON_EXE) scripts/layout_png.py --gds build/layout/tia_input.gds --out doc/layout.png
	for cell in $(filter-out tia_input,$(DRAWN)); do \
		$(PYTHON_EXE) scripts/layout_png.py --gds build/layout/$$cell.gds --out doc/layout_$$cell.png || exit 1; \
	done

# the receiver benches simulate each drawn block's extraction with its fingers merged and its dummies dropped
extract: $(DRAWN:%=build/extracted/%_merged.spice)

build/extracted/%_merged.spice: build/layout/%.gds scripts/merge_fingers.py
	signoff extract signoff/$*.toml $*
	python3 scripts/merge_fingers.py build/extracted/$*.spice --out $@

# magic keeps reading commands from stdin after a failed script, so stdin is closed and the file checked
build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/$*.tcl < /dev/null > build/layout/$*.log 2>&1
	@test -s $@ || { echo "error: magic wrote no $@, see build/layout/$*.log"; exit 1; }

# outside CI: one bench at one corner at a time, two cores
SPLIT_CORNERS ?= tt ff_hot
SPLIT_BENCHES := split_chain split_input split_post split_buffer split_loop split_rest
SPLIT_CASES := known_scale known_input known_post

offset-split: tools
	@mkdir -p build/split
	@rm -f build/split/summary.txt
	@status=0; \
	for bench in $(SPLIT_CASES); do \
		signoff sim sweeps/offset_split.toml $$bench --corner tt -j 2 --out build/split/$$bench > build/split/$$bench.out 2>&1 || status=1; \
		cat build/split/$$bench.out >> build/split/summary.txt; \
	done; \
	if signoff sim sweeps/offset_split.toml garbled --corner tt -j 2 --out build/split/garbled > build/split/garbled.out 2>&1; then \
		echo "error: the garbled case ran without an error" >> build/split/summary.txt; status=1; \
	else \
		echo "garbled case failed as it must" >> build/split/summary.txt; \
	fi; \
	for corner in $(SPLIT_CORNERS); do \
		for bench in $(SPLIT_BENCHES); do \
			signoff sim sweeps/offset_split.toml $$bench --corner $$corner -j 2 --out build/split/$$bench-$$corner > build/split/$$bench-$$corner.out 2>&1 || status=1; \
			cat build/split/$$bench-$$corner.out >> build/split/summary.txt; \
		done; \
	done; \
	grep -v "^Not a sign-off" build/split/summary.txt; \
	exit $$status

CROSSINGS := ss_cold_high ff_hot_low ss_rlow ff_rhigh
CROSSING_BENCHES := ac dcshift stab startup comparator comparator_timing offset

crossings: tools layout extract
	@mkdir -p build/crossings
	@rm -f build/crossings/summary.txt
	@status=0; \
	for corner in $(CROSSINGS); do \
		for bench in $(CROSSING_BENCHES); do \
			signoff sim sweeps/crossings.toml $$bench --corner $$corner -j 2 --out build/crossings/$$bench-$$corner > build/crossings/$$bench-$$corner.out 2>&1 || status=1; \
			cat build/crossings/$$bench-$$corner.out >> build/crossings/summary.txt; \
		done; \
	done; \
	grep -v "^Not a sign-off" build/crossings/summary.txt; \
	exit $$status

# outside CI: amplitudes upward at each corner, stopping a corner after its first closed eye
OVERLOAD_CORNERS ?= ss_cold ff_hot
OVERLOAD_AMPLITUDES ?= 400 800 1200 1400 1600 1800 2000 2400

overload-sweep: tools layout extract
	@mkdir -p build/overload
	@rm -rf build/overload/*
	@git rev-parse --short HEAD > build/overload/commit
	@status=0; \
	for amplitude in $(OVERLOAD_AMPLITUDES); do \
		for corner in $(OVERLOAD_CORNERS); do \
			name=$${corner}_$${amplitude}ua; \
			if test -e build/overload/$$corner.closed; then echo "$$name: not run, the eye closed at $$(cat build/overload/$$corner.closed) uA"; continue; fi; \
			echo "$$name: running"; \
			signoff sim sweeps/overload.toml overload --corner $$name -j 2 --out build/overload/$$name > build/overload/$$name.out 2>&1 || status=1; \
			post=build/overload/$$name/spec/overload/$$name/post.log; \
			if ! awk '$$1 == "width_ui" { found = 1; if ($$3 >= 0.6) open = 1 } END { exit !(found && open) }' $$post 2>/dev/null; then \
				echo $$amplitude > build/overload/$$corner.closed; \
			fi; \
		done; \
	done; \
	python3 scripts/datasheet.py overload --sweep build/overload --corners "$(OVERLOAD_CORNERS)" --amplitudes "$(OVERLOAD_AMPLITUDES)" \
		--commit $$(cat build/overload/commit) --date $$(date -u +%F) --out doc/overload.md || status=1; \
	exit $$status

# outside CI: the self-test with the chain offset of the other sign at the five locked corners, three runs at a time
SELFTEST_LOW_JOBS ?= 3

selftest-low: tools rtl layout extract
	@mkdir -p build
	@git rev-parse --short HEAD > build/selftest_low.commit
	@date -u +%F > build/selftest_low.date
	@status=0; \
	signoff sim sweeps/selftest_low.toml selftest_low -j $(SELFTEST_LOW_JOBS) --out build/selftest_low > build/selftest_low.out 2>&1 || status=1; \
	grep -v "^Not a sign-off" build/selftest_low.out; \
	echo "commit $$(cat build/selftest_low.commit), $$(cat build/selftest_low.date)"; \
	exit $$status

# the run folder holds neither its commit nor its date, so both are given
RUNS ?= build/signoff
SPEC ?= $(RUNS)/pyrtia/spec

datasheet:
	@test -n "$(RUN_COMMIT)" -a -n "$(RUN_DATE)" || { echo "error: give RUN_COMMIT and RUN_DATE of the sign-off run in $(SPEC)"; exit 1; }
	$(MAKE) layout-png
	python3 scripts/plots.py --spec $(SPEC) --config signoff/pyrtia.toml --run "sign-off run of commit $(RUN_COMMIT), $(RUN_DATE)" --out doc/plots
	python3 scripts/datasheet.py sheet --spec $(SPEC) --config signoff/pyrtia.toml --runs $(RUNS) \
		--pictures doc --commit $(RUN_COMMIT) --date $(RUN_DATE) --out doc/datasheet.md

prbs:
	python3 scripts/prbs.py --out benches/prbs7.inc

# selftest_seq through the stock flow, two threads, into build/flow
flow:
	python3 scripts/flow_report.py --run

clean:
	rm -rf build
