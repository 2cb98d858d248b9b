# emeladder build and runs

PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
PYTHON ?= python3
CELLS := bias_mirror msb_array steer_branch steer_leg rr_ladder opamp out_stage
NETLISTS := $(CELLS:%=build/xschem/%.spice)
XSCHEM := xschem --rcfile xschem/xschemrc -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: all netlists logic test signoff clean
all: netlists logic

netlists: $(NETLISTS)

# netlist one leaf cell
build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || (echo "no subcircuit $* in $@"; rm -f $@; exit 1)

logic: build/logic/emeladder_logic.spice

# synthesise the update register onto the kit cells
build/logic/emeladder_logic.json: rtl/emeladder_logic.sv synth/synth.ys
	@mkdir -p build/logic
	cp $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib build/logic/stdcell_typ.lib
	TMPDIR=/tmp yosys -q -l build/logic/synth.log -s synth/synth.ys

build/logic/emeladder_logic.spice: build/logic/emeladder_logic.json scripts/logic_to_spice.py
	$(PYTHON) scripts/logic_to_spice.py $< $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice $@

clean:
	rm -rf build
