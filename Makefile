# Tapvane build: leaf netlists from xschem and the trim logic for d_cosim

CELLS   := ota_core feedback bias dac_ref trim_dac comp_preamp comp_latch iref_split
NETLIST := build/netlist
LOGIC   := build/logic

.PHONY: all netlists logic flow test channel mismatch crossings optable plots trim_transfer datasheet records clean

all: netlists logic layout flow

netlists: $(CELLS:%=$(NETLIST)/%.spice)

$(NETLIST)/%.spice: design/%.sch scripts/netlist.tcl
	tclsh scripts/netlist.tcl $< $(NETLIST)

SEARCH  := design/trim_search.sv design/trim_gain.sv

logic: $(LOGIC)/trim_sar.vvp $(LOGIC)/trim_sar_iq.vvp

$(LOGIC)/%.vvp: design/%.sv design/%_cosim.sv $(SEARCH)
	mkdir -p $(LOGIC)
	iverilog -g2012 -o $@.new design/$*_cosim.sv design/$*.sv $(SEARCH)
	mv $@.new $@

# TESTS AND SIGN-OFF
# The limits copy sits beside the configurations and is not one itself.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: all
	tclsh tests/run.tcl
	@echo "PENDING (signoff/pending)"
	@cat signoff/pending
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

channel: all
	signoff sim signoff/tapvane.toml channel --corner tt --samples 0 --out build/channel

# RECORDS OUTSIDE CI
# Both write their table even when rows miss, because the misses are part
# of the record. The table script fails when the run left no values.
MISMATCH := signoff sim signoff/tapvane.toml channel cm_shift comparator startup iq_match --corner tt --samples 100 -j 7 --out build/mismatch
CROSSING_CORNERS := slow_cold,fast_hot_low,ss_rclow_cold,ss_rclow_hot,ff_rchigh_cold,ff_rchigh_hot
CROSSINGS := signoff sim benches/crossings.toml closed_loop dm_loop cm_loop cm_shift hd3 noise supply startup headroom_op dac_ref trim_range dac_dnl comparator channel --corner $(CROSSING_CORNERS) --samples 0 -j 5 --out build/crossings

MISMATCH_GAIN := signoff sim signoff/tapvane.toml gain_steps --corner ff_hot --samples 12 -j 7 --out build/mismatch_gain

mismatch: all
	$(MISMATCH) || echo "mismatch: rows missed, see the table"
	tclsh scripts/report_table.tcl samples build/mismatch "Mismatch over 100 seeds" "$(MISMATCH)" > doc/mismatch.rst.new
	mv doc/mismatch.rst.new doc/mismatch.rst
	$(MISMATCH_GAIN) || echo "mismatch: rows missed, see the table"
	tclsh scripts/report_table.tcl samples build/mismatch_gain "Gain over 12 seeds at ff_hot" "$(MISMATCH_GAIN)" > doc/mismatch_gain.rst.new
	mv doc/mismatch_gain.rst.new doc/mismatch_gain.rst

crossings: all
	$(CROSSINGS) || echo "crossings: rows missed, see the table"
	tclsh scripts/report_table.tcl corners build/crossings "Crossings of the corner ranges" "$(CROSSINGS)" > doc/crossings.rst.new
	mv doc/crossings.rst.new doc/crossings.rst

optable: netlists
	tclsh scripts/op_table.tcl

clean:
	rm -rf build

# LAYOUT
# Magic reads the script from its command line and stops at the end of stdin.
.PHONY: layout
layout: build/layout/ota_core.gds

build/layout/ota_core.gds: layout/ota_core.tcl
	rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/ota_core.tcl </dev/null
	test -s $@

# TRIM LOGIC THROUGH ORFS
# flow.tcl starts ORFS again from synthesis when flow/config.mk is newer than its results.
FLOW_GDS := build/flow/results/sky130hd/trim_sar/base/6_final.gds

flow: $(FLOW_GDS)

$(FLOW_GDS): design/trim_sar.sv $(SEARCH) flow/config.mk flow/constraint.sdc flow/flow.tcl
	tclsh flow/flow.tcl build

# PLOTS
# A missed row still leaves its plot data. A bench that left none stops its
# gnuplot script.
PLOTS_CORNERS := signoff sim signoff/tapvane.toml closed_loop --samples 0 -j 2 --out build/plots/corners
PLOTS_TT := signoff sim signoff/tapvane.toml dm_loop cm_loop hd3 channel --corner tt --samples 0 -j 2 --out build/plots/tt
PLOTS_SWEEP := signoff sim signoff/tapvane.toml cm_shift --corner tt --at gain=10 --at plot_sweep=1 --samples 0 -j 1 --out build/plots/sweep
PLOTS_GAINS := signoff sim signoff/tapvane.toml closed_loop --corner tt --at gain=5,10,20 --samples 0 -j 2 --out build/plots/gains

plots: all
	$(PLOTS_CORNERS) || echo "plots: rows missed, see the run"
	$(PLOTS_TT) || echo "plots: rows missed, see the run"
	$(PLOTS_SWEEP) || echo "plots: rows missed, see the run"
	$(PLOTS_GAINS) || echo "plots: rows missed, see the run"
	gnuplot -c scripts/plots/closed_loop.gp build/plots/corners doc/closed_loop.png
	gnuplot -c scripts/plots/closed_loop_gains.gp build/plots/gains doc/closed_loop_gains.png
	gnuplot -c scripts/plots/loop_gain.gp build/plots/tt doc/loop_gain.png
	gnuplot -c scripts/plots/hd3.gp build/plots/tt doc/hd3_spectrum.png
	gnuplot -c scripts/plots/cm_shift.gp build/plots/sweep doc/cm_shift.png
	gnuplot -c scripts/plots/calibration.gp build/plots/tt doc/calibration.png

trim_transfer: build/records/trim_transfer.dat
	gnuplot -c scripts/plots/trim_transfer.gp build/records/trim_transfer.dat doc/trim_transfer.png

datasheet:
	tclsh scripts/datasheet_tables.tcl signoff/tapvane.toml build/signoff/tapvane "signoff run signoff/tapvane.toml" > doc/datasheet_tables.rst.new
	mv doc/datasheet_tables.rst.new doc/datasheet_tables.rst

# MODEL RECORDS
# The fit at the five corners runs first unless RECORDS_FIT names an earlier
# fit run. The transistor figures come from the last signoff run.
records: all
	tclsh model/records.tcl $(if $(RECORDS_FIT),-reuse $(RECORDS_FIT))
	$(MAKE) trim_transfer

# MODEL PARAMETER FILES
# The five corners' include files of the model, collected into model/ from
# the model bench of a run: the last signoff run unless MODEL_RUN names
# another, with MODEL_COMMAND the command that made it.
MODEL_RUN ?= build/signoff/tapvane
MODEL_COMMAND ?= signoff run signoff/tapvane.toml

.PHONY: model_files
model_files:
	tclsh model/corners.tcl $(MODEL_RUN) "$(MODEL_COMMAND)"
