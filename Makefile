CONFIG := signoff/mondra.toml
ARRAY_CONFIG := signoff/dac_array.toml
CORNER ?= tt
BENCHES := fullscale unit_match rout noise cancel_tone carrier_1g8
BLOCKS := lo_divider lo_driver cell_driver lo_path sample_clock load_reg strobe_write

.PHONY: test unit sign-off cancel stimulus blocks strobe-sweep unit-match-cold skew-mismatch noise-guard plots timing \
	layout tail-rtn-drop layout-plot power logic flow $(BENCHES)

# TESTS
# The measurement tests and the drawn array's own check are short, so they run beside the whole
# core's check, whose longest chain leaves cores idle towards its end.
test: layout
	@mkdir -p build; status=0; \
	python3 -m pytest -q tests > build/unit.log 2>&1 & unit=$$!; \
	$(SIGN_OFF) || status=$$?; \
	wait $$unit || status=$$?; \
	echo "== tests"; cat build/unit.log; exit $$status

unit:
	python3 -m pytest -q tests

sign-off: layout
	@mkdir -p build; $(SIGN_OFF)

# signoff starts the benches in the order of the specification's rows, one job a core.
# cancel_tone's chain ends last either way: -j 13, which started it in the first minute, gave the
# same length of check (doc/run_time.rst).
SIGN_OFF = status=0; \
	signoff run $(ARRAY_CONFIG) -j 2 > build/dac_array.signoff.log 2>&1 & array=$$!; \
	signoff run $(CONFIG) || status=$$?; \
	wait $$array || status=$$?; \
	echo "== $(ARRAY_CONFIG)"; cat build/dac_array.signoff.log; \
	echo "== signoff/pending"; cat signoff/pending; test $$status -eq 0

# MAIN JOB
cancel:
	signoff sim $(CONFIG) cancel_tone --corner $(CORNER)

# ONE BENCH AT ONE CORNER
$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# NOISE GUARD
# Passes when the noise bench gives a figure. The planted fault that stops the clock in ph90
# must make it fail, because the bench gives no figure unless the held state is I+.
noise-guard:
	@mkdir -p build
	@signoff sim $(CONFIG) noise --corner tt > build/noise_guard.log 2>&1 || true
	@if grep -q "in_pa=" build/noise_guard.log; then echo "noise bench gave a figure"; \
	else echo "noise bench gave no figure"; exit 1; fi

# UNIT MATCHING AT THE COLD CORNER
# The row is judged at tt; this records the cold figure, where the tails have the least overdrive.
unit-match-cold:
	signoff sim $(CONFIG) unit_match --corner ss_cold --samples 30

# SKEW OVER MISMATCH AT THE EXTREME CORNERS
# The row is judged at tt; this records the six samples at ss_cold and ff_hot. --corner puts every
# row of the fullscale bench at both corners, the power row too, which the specification sets at
# tt alone (31 mW at ff_hot), so the target judges the skew rows and not signoff's exit status.
skew-mismatch:
	@mkdir -p build
	signoff sim $(CONFIG) fullscale --corner ss_cold,ff_hot --samples 6 > build/skew_mismatch.log 2>&1 || true
	@cat build/skew_mismatch.log
	@grep -q "^fullscale ss_cold mismatch: .*skew_deg=" build/skew_mismatch.log && \
	grep -q "^fullscale ff_hot mismatch: .*skew_deg=" build/skew_mismatch.log && \
	grep -q "^row quadrature_skew, met" build/skew_mismatch.log && \
	grep -q "^row quadrature_skew_mismatch, met" build/skew_mismatch.log || \
	{ echo "skew over mismatch: a figure is missing or a skew row is missed" >&2; exit 1; }

# BLOCK TESTBENCHES
blocks:
	for block in $(BLOCKS); do tools/blockrun benches/blocks/$$block.sp $(CORNER) || exit 1; done

# STROBE WRITES OVER THE CROSSINGS
# strobe_write at the locked corners and the ten other crossings of process, supply and
# temperature, with the toggles at the latest arrival that select's SDC allows, 50 ps after it
# and as clk_fs rises, the clock duty from 45 to 55% and six mismatch samples, 67 runs of 5 to 12
# minutes each on seven threads, so it is not part of CI, and its results are recorded in
# doc/crossings.rst.
strobe-sweep:
	python3 tools/strobe_sweep.py -j 7

# GENERATED STIMULUS
stimulus:
	python3 tools/gen_stimulus.py

# PLOTS
# Every PNG in doc/ from the run folder RUN, which signoff run on signoff/mondra.toml (make test)
# fills: fullscale_tt.png from the fullscale run at tt, quadrature_skew.png from the fullscale runs
# at the three corners and their mismatch samples, and the model's constellation and residual
# spectrum from the model bench at tt. The layout picture is drawn from make layout's GDS.
# SKEW_RUNS adds other fullscale folders to the skew plot, such as make skew-mismatch's
# (build/signoff/mondra.sim.fullscale/spec/fullscale). RUN_NAME goes in each picture's footer and
# should name the command and commit that made RUN. Needs matplotlib.
RUN ?= build/signoff/mondra
RUN_NAME ?= $(RUN) at commit $(shell git rev-parse --short HEAD)
SKEW_RUNS ?=

plots: layout-plot
	python3 tools/plot_fullscale.py $(RUN)/spec/fullscale/tt doc/fullscale_tt.png --run "$(RUN_NAME), tt"
	python3 tools/plot_skew.py doc/quadrature_skew.png $(RUN)/spec/fullscale $(SKEW_RUNS) --run "$(RUN_NAME)"
	python3 tools/plot_model.py $(RUN)/spec/model/tt "$(RUN_NAME), tt"

# POWER BY BLOCK
# The whole core at tt on the extracted array, with an ammeter in the supply of each block. The
# metered core is made from circuits/mondra.spice, so the two never drift apart.
power: layout
	@mkdir -p build/power
	signoff extract $(ARRAY_CONFIG) dac_array
	cp build/extracted/dac_array.spice build/power/dac_array.spice
	sed -f tools/meter_core.sed circuits/mondra.spice > build/power/mondra.spice
	@test $$(grep -c 'vdd_[a-z]* vss' build/power/mondra.spice) -eq 40 || \
		{ echo "tools/meter_core.sed no longer matches every block of circuits/mondra.spice" >&2; exit 1; }
	tools/blockrun benches/blocks/power.sp tt

# TIMING
# One 6 ns transient of the whole core at tt, by hand, for the CPU budget.
timing:
	time tools/blockrun benches/blocks/timing.sp tt

# LAYOUT
# The unit array is drawn by a script; its GDS is built, never committed.
# The kit's PCell library writes a scratch module under a fixed name in the temp folder, so
# every run gets a temp folder of its own, or runs that start together race for that file.
KLAYOUT = TMPDIR=$$(mktemp -d) KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -n sg13g2

layout:
	@mkdir -p build/layout
	$(KLAYOUT) -r layout/dac_array.py

# The drop row rebuilds the drawing in its own run folder, so it never races the checks that read
# build/layout.
tail-rtn-drop:
	@DAC_ARRAY_GDS=$${SIGNOFF_DIR:-build/layout}/tail_rtn_check.gds $(KLAYOUT) -r layout/dac_array.py

layout-plot: layout
	$(KLAYOUT) -r tools/plot_layout.py

# SELECTION LOGIC
# The testbench runs select into the model with ideal parameters. It must reach its end and
# print both figures, or the target fails.
logic:
	@dir=$${SIGNOFF_DIR:-build/logic}; mkdir -p $$dir; \
	iverilog -g2012 -o $$dir/select_tb.vvp rtl/select.sv model/mondra_model.sv benches/logic/select_tb.sv || exit 1; \
	vvp -n $$dir/select_tb.vvp +model_params=tests/cases/model_ideal.params > $$dir/select_tb.log 2>&1; status=$$?; \
	cat $$dir/select_tb.log; \
	test $$status -eq 0 && grep -q '^failures = [0-9][0-9]*$$' $$dir/select_tb.log && \
	grep -q '^reset_unknowns = [0-9][0-9]*$$' $$dir/select_tb.log || \
	{ echo "logic: the testbench did not finish or printed no figures" >&2; exit 1; }

# The kit's stock OpenROAD flow on select, on two threads, in build/flow or the run folder.
flow:
	@flow/run
