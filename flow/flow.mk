# SAR logic through the kit's OpenROAD flow (from the project root)

FLOW_WORK    := build/flow
FLOW_RESULTS := $(FLOW_WORK)/results/sky130hd/tousar_sar/base
FLOW_LOGS    := $(FLOW_WORK)/logs/sky130hd/tousar_sar/base
FLOW_DONE    := build/flow.done
FLOW_SOURCES := $(LOGIC_BUILD)/tousar_sar.v flow/run.sh flow/config.mk flow/tousar_sar.sdc flow/pins.tcl \
                flow/global_place.tcl flow/pre_cts.tcl flow/post_cts.tcl flow/timing.tcl

.PHONY: flow flow-bench flow-picture flow-power

flow: $(FLOW_DONE)

# run.sh empties build/flow first, so the mark of a finished run lies beside it
$(FLOW_DONE): $(FLOW_SOURCES)
	rm -f $@
	flow/run.sh
	touch $@

# CLKC is CLK or SAMPLE through one gate, forwarded to the comparator as a clock. Nothing
# downstream of it is clocked here, so check_setup may list it as unconstrained. The routed
# netlist must keep every cell of the one the flow took, and under sign-off the simulated
# SPICE netlist must have the cells of the routed one, clock tree and buffers included.
flow-bench: $(FLOW_DONE)
	$(PYTHON) flow/figures.py --route $(FLOW_LOGS)/5_2_route.json --unconstrained CLKC \
	  --netlist $(FLOW_RESULTS)/1_2_yosys.v --routed $(FLOW_RESULTS)/6_final.v \
	  $(if $(SIGNOFF_NETLIST),--spice $(SIGNOFF_NETLIST)) \
	  $(FLOW_WORK)/timing/slow.rpt $(FLOW_WORK)/timing/fast.rpt

# the picture in doc/, redrawn only on request
flow-picture: $(FLOW_DONE)
	$(KLAYOUT_PYTHON) flow/picture.py $(FLOW_RESULTS)/6_final.gds doc/flow_logic.png

# power of the routed logic at tt, an estimate outside CI
flow-power: $(FLOW_DONE)
	POWER_LIBERTY=$(LOGIC_LIBERTY) FLOW_RESULTS=$(FLOW_RESULTS) TOUSAR_SDC=flow/tousar_sar.sdc \
	  openroad -no_init -exit flow/power.tcl
