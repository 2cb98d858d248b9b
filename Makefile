# emeladder build and runs

PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
PYTHON ?= python3
CELLS := bias_mirror msb_array steer_branch steer_leg rr_ladder opamp out_stage power_control
NETLISTS := $(CELLS:%=build/xschem/%.spice)
XSCHEM := xschem --rcfile xschem/xschemrc -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: all netlists logic nodesets test clean
all: netlists logic nodesets layout

netlists: $(NETLISTS)

# netlist one leaf cell
build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || (echo "no subcircuit $* in $@"; rm -f $@; exit 1)

# type out the logic stimuli of the whole-IP benches (committed with their generator)
.PHONY: stimuli
stimuli:
	$(PYTHON) benches/code_stimulus.py --codes 0,1023,512,511,1,2,4,8,16,32,64,0 --start-us 25 --window-us 4 --reset-us 24 --pin 0.8 --output benches/function_stimulus.spice
	$(PYTHON) benches/code_stimulus.py --codes 1023,0,511,512,511 --start-us 26 --window-us 8 --reset-us 24 --output benches/settling_stimulus.spice
	$(PYTHON) benches/code_stimulus.py --codes 1023,0 --start-us 25 --window-us 3 --reset-us 24 --pin 0.8 --output benches/supply_stimulus.spice

logic: build/logic/emeladder_logic.spice

# nodesets of the core for the DC and AC benches
nodesets: build/bench/core_nodesets.spice build/bench/loop_nodesets.spice

# the core's nets start from its typical operating point, solved once from zero
build/bench/core_nodesets.spice: scripts/nodesets.py scripts/start_point.py emeladder/characterise.py \
		spice/emeladder_core.spice benches/fixtures.spice benches/code_inputs.spice $(NETLISTS)
	@mkdir -p build/bench
	$(PYTHON) scripts/nodesets.py emeladder_core xdut build/bench/zero_nodesets.spice spice/emeladder_core.spice $(NETLISTS)
	$(PYTHON) scripts/start_point.py build/bench/zero_nodesets.spice build/bench/core_start.txt $(NETLISTS)
	$(PYTHON) scripts/nodesets.py --start build/bench/core_start.txt emeladder_core xdut $@ spice/emeladder_core.spice $(NETLISTS)

build/bench/loop_nodesets.spice: scripts/nodesets.py build/bench/core_nodesets.spice spice/emeladder_core.spice $(NETLISTS)
	@mkdir -p build/bench
	$(PYTHON) scripts/nodesets.py --start build/bench/core_start.txt --start-under xloop emeladder_loop xdut $@ \
		spice/emeladder_core.spice $(NETLISTS)

# synthesise the update register onto the kit cells
build/logic/emeladder_logic.json: rtl/emeladder_logic.sv synth/synth.ys
	@mkdir -p build/logic
	cp $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib build/logic/stdcell_typ.lib
	TMPDIR=/tmp yosys -q -l build/logic/synth.log -s synth/synth.ys

build/logic/emeladder_logic.spice: build/logic/emeladder_logic.json scripts/logic_to_spice.py
	$(PYTHON) scripts/logic_to_spice.py $< $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice $@

clean:
	rm -rf build

# The project's tests: pytest, then the whole sign-off of every configuration. The drawn
# cells' own run one after another beside the whole circuit's, which leaves cores idle at
# its end, and their reports follow the whole circuit's.
test: all
	$(PYTHON) -m pytest -q tests
	( signoff run signoff/msb_array.toml > build/msb_array_signoff.log 2>&1; echo $$? > build/msb_array_signoff.rc; \
	  signoff run signoff/bias_mirror.toml > build/bias_mirror_signoff.log 2>&1; echo $$? > build/bias_mirror_signoff.rc; \
	  signoff run signoff/power_control.toml > build/power_control_signoff.log 2>&1; echo $$? > build/power_control_signoff.rc ) & cells=$$!; \
	signoff run signoff/emeladder.toml; whole=$$?; \
	wait $$cells; \
	cat build/msb_array_signoff.log build/bias_mirror_signoff.log build/power_control_signoff.log; \
	test $$whole -eq 0 && test "$$(cat build/msb_array_signoff.rc build/bias_mirror_signoff.rc build/power_control_signoff.rc)" = "$$(printf '0\n0\n0')"

# recorded runs for the review's findings and the block benches, outside CI
RECORD := $(PYTHON) scripts/record_run.py
.PHONY: dr1 dr2 dr3 dr4 out_stage_dump bias_startup bias_kick runs
runs: dr1 dr2 dr3 dr4 out_stage_dump bias_startup bias_kick

dr1: netlists
	$(RECORD) dr1_ladder dr1_ladder --corners tt,slow,slow_hot

dr2: netlists
	$(RECORD) dr2_opamp_offset dr2_opamp_offset --corners tt --samples 2

dr3: netlists
	$(RECORD) dr3_unit_mismatch dr3_unit_mismatch --corners tt --samples 2

dr4: all
	$(RECORD) dr4_pin_sweep dr4_pin_sweep --corners slow,slow_hot

out_stage_dump: netlists
	$(RECORD) out_stage_dump out_stage_dump --corners tt,slow,slow_hot,fast

bias_startup: netlists
	$(RECORD) bias_startup bias_startup --corners tt,slow,slow_hot,fast

bias_kick: netlists
	$(RECORD) bias_kick bias_kick --corners tt,slow

# each block's shortest bench at the crossings of the specification's ranges
CROSSINGS := slow,fast_low,ss_bcs,ff_wcs
.PHONY: crossings
crossings: all
	$(RECORD) crossings_ladder dr1_ladder --corners $(CROSSINGS)
	$(RECORD) crossings_out_stage out_stage_dump --corners $(CROSSINGS)
	$(RECORD) crossings_bias_startup bias_startup --corners $(CROSSINGS)
	$(RECORD) crossings_bias_kick bias_kick --corners $(CROSSINGS)
	$(RECORD) crossings_array array --corners $(CROSSINGS)
	$(RECORD) crossings_stability stability --corners $(CROSSINGS)
	$(RECORD) crossings_compliance compliance --corners $(CROSSINGS)
	$(RECORD) crossings_dnl dnl --corners $(CROSSINGS) --samples 0

# every code of a drawn copy on transistors, beside the model fed with its values
.PHONY: sweep
sweep: all
	$(RECORD) sweep_1024 sweep --config runs/sweep.toml --corners tt --samples 2 --jobs 2

# datasheet curves from named runs
.PHONY: plots
plots: all
	$(RECORD) datasheet_compliance compliance --config signoff/emeladder.toml --corners slow --jobs 1
	$(RECORD) datasheet_settling settling --config signoff/emeladder.toml --corners slow --jobs 1
	$(RECORD) datasheet_stability stability --config signoff/emeladder.toml --corners tt,slow,slow_hot,fast --jobs 1
	$(RECORD) datasheet_power power_en --config signoff/emeladder.toml --corners tt --jobs 1
	$(PYTHON) scripts/plots/compliance.py datasheet_compliance
	$(PYTHON) scripts/plots/settling.py datasheet_settling
	$(PYTHON) scripts/plots/stability.py datasheet_stability
	$(PYTHON) scripts/plots/msb_array_layout.py build/layout/msb_array.gds
	$(PYTHON) scripts/plots/sweep.py sweep_1024
	$(PYTHON) scripts/plots/power.py datasheet_power

# carries of the core with the drawn array extracted with wire resistance
.PHONY: dnl_rc
dnl_rc: all
	$(RECORD) dnl_rc dnl --config runs/dnl_rc.toml --corners tt,slow_hot --jobs 2

# carry DNL over 200 mismatch seeds at typical, for the tail
.PHONY: carry_tail
carry_tail: all
	$(PYTHON) scripts/record_run.py carry_tail dnl --config signoff/emeladder.toml --corners tt --samples 200 --jobs 6

# whole IP at typical, code against current
.PHONY: typical
typical: all
	signoff sim signoff/emeladder.toml function --corner tt --out build/typical | grep -E 'function|code'
	grep -E '^code|max_error_pct|iref_peak_v' build/typical/spec/function/tt/run.log

# drawn cells: msb_array from its placement table, bias_mirror and power_control from their own scripts
PYTHON_EXE ?= $(PYTHON)
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
.PHONY: layout
layout: build/layout/msb_array.gds build/layout/msb_array_rules.log build/layout/msb_array_leads.log \
	build/layout/bias_mirror.gds build/layout/bias_mirror_rules.log \
	build/layout/power_control.gds build/layout/power_control_rules.log

build/layout/msb_array.gds: layout/msb_array.tcl layout/placement.csv layout/extblock.py
	@mkdir -p build/layout
	$(MAGIC) layout/msb_array.tcl > build/layout/magic.log 2>&1 || (tail build/layout/magic.log; exit 1)
	$(PYTHON_EXE) layout/extblock.py build/layout/msb_array_magic.gds $@

build/layout/bias_mirror.gds: layout/bias_mirror.tcl layout/extblock.py
	@mkdir -p build/layout
	$(MAGIC) layout/bias_mirror.tcl > build/layout/bias_mirror_magic.log 2>&1 || (tail build/layout/bias_mirror_magic.log; exit 1)
	$(PYTHON_EXE) layout/extblock.py build/layout/bias_mirror_magic.gds $@

# latch-up tie distance and wide-line spacing, measured apart from the kit's deck
build/layout/%_rules.log: build/layout/%.gds scripts/layout_rules.py
	$(PYTHON) scripts/layout_rules.py $< > $@.part || (cat $@.part; exit 1)
	mv $@.part $@

# power_control, drawn by Magic from its device table; it holds no rppd, so its GDS needs no EXTBlock
build/layout/power_control.gds: layout/power_control.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/power_control.tcl \
		> build/layout/power_control_magic.log 2>&1 || (tail build/layout/power_control_magic.log; exit 1)

# resistance of every resistor lead and of the tail bar, from the drawn geometry and the kit's typical values
build/layout/msb_array_leads.log: build/layout/msb_array.gds scripts/lead_resistance.py
	$(PYTHON) scripts/lead_resistance.py $< --itf $(PDK_ROOT)/ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf \
		> $@.part 2>&1 || (cat $@.part; exit 1)
	mv $@.part $@
	tail -n 4 $@
