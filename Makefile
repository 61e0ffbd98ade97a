XSCHEM = xschem -n -s -q -x --rcfile $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS = lpf_rmos lpf_ota1 lpf_ota2 lpf_vc2 lpf_bias
NETLISTS = $(CELLS:%=build/xschem/%.spice)
CORNERS = tt ss_cold ff_hot
CONFIG = signoff/lpf.toml

.PHONY: all netlists layout extracted ctrl flow sim test unit signoff fit op crossings gap vcm datasheet rows sweeps clean

all: netlists layout extracted ctrl

netlists: $(NETLISTS)

# Typed out by their scripts
cells/lpf_ota1.sch cells/lpf_ota2.sch: cells/gen/lpf_ota.tcl cells/gen/sch.tcl
	tclsh $< $@

cells/lpf_bias.sch: cells/gen/lpf_bias.tcl cells/gen/sch.tcl
	tclsh $< $@

# Runs started in the same second share xschem's undo files, so each keeps its undo in memory.
build/xschem/%.spice: cells/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) --tcl 'set undo_type memory' -o build/xschem $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

layout: build/layout/lpf_rmos.gds

# A failed Magic run must not leave the last layout behind for LVS.
build/layout/lpf_rmos.gds: layout/lpf_rmos.tcl
	rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $< </dev/null
	@test -s $@ || { echo "magic wrote no layout for $<"; exit 1; }

# The filter's testbenches simulate this netlist of lpf_rmos, with its parallel
# units merged and its coupling capacitors under 1 fF moved to ground.
extracted: build/extracted/lpf_rmos_lumped.spice

build/extracted/lpf_rmos_lumped.spice: build/layout/lpf_rmos.gds layout/lump.tcl $(NETLISTS)
	signoff extract signoff/lpf_rmos.toml lpf_rmos
	tclsh layout/lump.tcl build/extracted/lpf_rmos.spice $@ 1e-15

# lpf_ctrl through the stock OpenROAD flow, then as kit cells on VDDIO for the filter
FLOW_NETLIST = build/flow/results/sky130hd/lpf_ctrl/base/6_final.v

ctrl: build/logic/lpf_ctrl.spice

flow: $(FLOW_NETLIST)

$(FLOW_NETLIST): rtl/lpf_ctrl.sv flow/config.mk flow/lpf_ctrl.sdc flow/corners.tcl flow/run.sh
	flow/run.sh build/flow

build/logic/lpf_ctrl.spice: $(FLOW_NETLIST) flow/spice.tcl lib/tcl/flow.tcl
	tclsh flow/spice.tcl $< $@

sim: netlists
	signoff sim $(CONFIG) func --corner tt

unit:
	tclsh tests/all.tcl

signoff: netlists layout extracted
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		echo "signoff run $$config"; signoff run $$config || exit 1; done

test: unit signoff

fit: netlists
	@for corner in $(CORNERS); do signoff sim $(CONFIG) fit --corner $$corner || exit 1; done

op: netlists
	@for corner in $(CORNERS); do signoff sim $(CONFIG) vc2_op --corner $$corner || exit 1; done
	signoff sim $(CONFIG) ota_op --corner ss_cold

clean:
	rm -rf build

# Crossings of the specification's ranges, outside CI
CROSSINGS = ss_hot,ff_hot_low,ff_cold,ss_cold_passives_low,ff_hot_passives_high
crossings: netlists extracted
	signoff sim signoff/crossings/lpf_crossings.toml tune stab loops start thd \
		--corner $(CROSSINGS) --out build/signoff/crossings

# The filter's tuned VC1 against an on-chip master's DC balance at every
# corner and crossing, both ranges, outside CI
GAP = build/signoff/gap
gap: netlists extracted
	signoff sim $(CONFIG) gap --corner tt,ss_cold,ff_hot,ss_cold_passives_low,ff_hot_passives_high \
		--out $(GAP)/corners
	signoff sim signoff/crossings/lpf_crossings.toml gap --corner ss_hot,ff_hot_low,ff_cold \
		--out $(GAP)/crossings
	tclsh doc/gen/gap.tcl doc/gap_rows.rst $(GAP)/corners $(GAP)/crossings

# The datasheet's table of rows, from the last signoff run of $(CONFIG)
rows:
	tclsh doc/gen/rows.tcl $(CONFIG) doc/datasheet_rows.rst

# Datasheet runs and plots, outside CI (matplotlib for the plots)
DATASHEET = build/signoff/datasheet
datasheet: netlists extracted sweeps
	signoff sim $(CONFIG) response noise --corner tt,ss_cold,ff_hot -j3 --out $(DATASHEET)
	python3 doc/plots/datasheet.py $(DATASHEET) build/sweeps doc/figures
	klayout -zz -r doc/plots/layout.py -rd gds=build/layout/lpf_rmos.gds -rd png=doc/figures/lpf_rmos_layout.png

# Model records outside CI: THD against VC1 and against amplitude at three
# corners, each corner in build/sweeps/CORNER (make -j3 sweeps runs them together)
SWEEPS = $(CORNERS:%=sweeps-%)
.PHONY: $(SWEEPS)
sweeps: $(SWEEPS)

$(SWEEPS): sweeps-%: netlists extracted
	tclsh model/sweeps.tcl $*

# VCM step of 20 mV with lpf_core idle at every corner of the configuration, outside CI
VCM_CORNERS = tt,ss_cold,ff_hot,ss_cold_passives_low,ff_hot_passives_high
vcm: netlists extracted
	signoff sim $(CONFIG) vcm_step --corner $(VCM_CORNERS) -j2 --out build/signoff/vcm_step
