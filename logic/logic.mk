# SAR logic: synthesis, SPICE netlist and Icarus bench (from the project root)

LOGIC_BUILD   := build/logic
LOGIC_CELLS   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LOGIC_LIBERTY := $(LOGIC_CELLS)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
LOGIC_MODELS  := $(LOGIC_CELLS)/verilog/primitives.v $(LOGIC_CELLS)/verilog/sky130_fd_sc_hd.v
LOGIC_BENCH   := tests/logic/tousar_sar_tb.sv
LOGIC_IVERILOG = iverilog -g2012 -DFUNCTIONAL -s tousar_sar_tb

# The benches simulate the netlist that the flow routed (flow/flow.mk), with its clock tree and
# buffers, so the SPICE netlists and the co-simulation are cut from it after the flow has run.
LOGIC_ROUTED  := build/flow/results/sky130hd/tousar_sar/base/6_final
LOGIC_FLOWN   := build/flow.done
LOGIC_KIT_SPICE := $(LOGIC_CELLS)/spice/sky130_fd_sc_hd.spice

LOGIC_COSIM   := $(LOGIC_BUILD)/tousar_sar_boundary.spice $(LOGIC_BUILD)/tousar_sar_cosim.spice \
                 $(LOGIC_BUILD)/tousar_sar_cosim.v

.PHONY: logic logic-bench

logic: $(LOGIC_BUILD)/tousar_sar.v $(LOGIC_BUILD)/tousar_sar.spice $(LOGIC_BUILD)/tousar_sar_lvs.spice \
       $(LOGIC_COSIM) $(LOGIC_BUILD)/tousar_sar_cosim.vvp

$(LOGIC_BUILD)/tousar_sar.v: rtl/tousar_sar.sv logic/synth.tcl
	mkdir -p $(LOGIC_BUILD)
	TMPDIR=/tmp yosys -q -l $(LOGIC_BUILD)/synth.log -c logic/synth.tcl

# Extraction writes build/extracted/CELL.spice for each cell the routed netlist uses. The
# flow's netlist leaves out its tap and fill cells, and the script fails unless the placed
# design's left-out cells hold no devices in the kit's netlists.
$(LOGIC_BUILD)/tousar_sar.spice: $(LOGIC_FLOWN) logic/netlist_to_spice.py
	cells=$$(python3 logic/netlist_to_spice.py --list-cells $(LOGIC_ROUTED).v) && \
	  signoff extract signoff/tousar.toml $$cells
	python3 logic/netlist_to_spice.py $(LOGIC_ROUTED).v --liberty $(LOGIC_LIBERTY) \
	  --extracted build/extracted --placed $(LOGIC_ROUTED).def --kit-spice $(LOGIC_KIT_SPICE) --output $@

# The macro's LVS takes the same instances with the kit's own cells
$(LOGIC_BUILD)/tousar_sar_lvs.spice: $(LOGIC_BUILD)/tousar_sar.spice
	python3 logic/netlist_to_spice.py $(LOGIC_ROUTED).v --liberty $(LOGIC_LIBERTY) \
	  --extracted build/extracted --placed $(LOGIC_ROUTED).def --kit-spice $(LOGIC_KIT_SPICE) --lvs --output $@

# Co-simulation: the cells at the analog boundary as transistors, the rest for Icarus, cut
# from the synthesised netlist. A cut from the routed one lost the test-mode decision in the
# testmode bench (doc/cosimulation.md). The SPICE netlist comes first for its extracted cells.
$(LOGIC_COSIM) &: $(LOGIC_BUILD)/tousar_sar.v $(LOGIC_BUILD)/tousar_sar.spice logic/netlist_to_cosim.py logic/netlist_to_spice.py
	python3 logic/netlist_to_cosim.py $< --liberty $(LOGIC_LIBERTY) --extracted build/extracted \
	  --boundary $(LOGIC_BUILD)/tousar_sar_boundary.spice --cosim $(LOGIC_BUILD)/tousar_sar_cosim.spice \
	  --verilog $(LOGIC_BUILD)/tousar_sar_cosim.v

# Registers in Icarus switch 1 ps after their clock, so that none sees another's new
# value at the same edge; d_cosim's output delay carries the real clock-to-output delay.
$(LOGIC_BUILD)/tousar_sar_cosim.vvp: $(LOGIC_BUILD)/tousar_sar_cosim.v
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0.001 -s tousar_sar_cosim -o $@ $(LOGIC_MODELS) $<

# Icarus runs of the bench on the RTL, on the synthesised netlist and on the routed one, with the
# kit's cell models
$(LOGIC_BUILD)/rtl_bench.log: rtl/tousar_sar.sv $(LOGIC_BENCH)
	mkdir -p $(LOGIC_BUILD)
	$(LOGIC_IVERILOG) -DUNIT_DELAY= -o $(LOGIC_BUILD)/rtl_bench.vvp $(LOGIC_MODELS) rtl/tousar_sar.sv $(LOGIC_BENCH)
	vvp -n $(LOGIC_BUILD)/rtl_bench.vvp > $@.part
	mv $@.part $@

$(LOGIC_BUILD)/gate_bench.log: $(LOGIC_BUILD)/tousar_sar.v $(LOGIC_BENCH)
	$(LOGIC_IVERILOG) -DUNIT_DELAY=#1 -o $(LOGIC_BUILD)/gate_bench.vvp $(LOGIC_MODELS) $< $(LOGIC_BENCH)
	vvp -n $(LOGIC_BUILD)/gate_bench.vvp > $@.part
	mv $@.part $@

$(LOGIC_BUILD)/routed_bench.log: $(LOGIC_FLOWN) $(LOGIC_BENCH)
	$(LOGIC_IVERILOG) -DUNIT_DELAY=#1 -o $(LOGIC_BUILD)/routed_bench.vvp $(LOGIC_MODELS) $(LOGIC_ROUTED).v $(LOGIC_BENCH)
	vvp -n $(LOGIC_BUILD)/routed_bench.vvp > $@.part
	mv $@.part $@

# Figures of the three runs; under sign-off the SPICE netlist it simulates is compared with the
# routed one, so a stale netlist counts as a failure.
logic-bench: $(LOGIC_BUILD)/rtl_bench.log $(LOGIC_BUILD)/gate_bench.log $(LOGIC_BUILD)/routed_bench.log
	grep -h '^miss' $^ || true
	python3 logic/bench_figures.py $^ $(if $(SIGNOFF_NETLIST),--spice $(SIGNOFF_NETLIST) --verilog $(LOGIC_ROUTED).v)
