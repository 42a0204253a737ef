# Tousar

Tousar is a 10-bit, 200 kS/s differential SAR ADC hard macro on SKY130 for the always-on telemetry of a processor die. It digitises rail droop and thermal-diode voltages in under 10 uW. A production tester can load a DAC code and read single comparator decisions, so transition levels can be found without a histogram.

The input is sampled on the top plates of two binary arrays of 512 cap_mim_m3_1 units while every bottom plate sits at VCM (Vcm-based top-plate switching). The first decision is free, and each later one moves a capacitor pair from VCM to VREF and ground, so the comparator input stays at VCM. A PMOS-input StrongARM with an SR latch decides once a clock, and synchronous logic in sky130_fd_sc_hd cells runs the conversion and the test mode.

```
 VINP ──[tousar_sample]── TOPP ──┬──────────── INP ┐
 VINN ──[tousar_sample]── TOPN ──┼──┐          INN ┤ tousar_comparator ── CMP ──┐
                          │      │  │               └── CLKC ◄──────────────┐    │
                    [tousar_cdac] 2 × 512 units                        ┌────┴────┴──────┐
                   BP8..BP0  BN8..BN0  (dummies to VCM)                │   tousar_sar   │◄─ CLK RST_N
                          ▲       ▲                                    │ sky130_fd_sc_hd│◄─ TEST_EN SCAN_EN SCAN_IN
                 18 × [tousar_driver]  VREF / VCM / VSS  ◄── UP8..0 ───┤                ├─► DOUT9..0 EOC DEC SCAN_OUT
                                                         ◄── DN8..0 ───┤                │
                                              SAMPLE ◄─────────────────┘
```

## Results

Every figure is from the schematic (no block is drawn yet) with the kit's sky130 models, junction areas on every device and estimated wire loads. The logic is the synthesised netlist as the kit's cells with their extracted capacitance. Noise figures are estimates from .noise, because ngspice devices make no noise in a transient. The run column names the bench (`signoff sim signoff/tousar.toml BENCH --corner CORNER`, or `benches/characterise.toml`); the record of runs in doc/ gives the commit, the CPU time and the main figures of each.

| figure | tt | ss_cold | ff_hot | limit | source | run |
|---|---|---|---|---|---|---|
| good codes of the nine DC inputs | 9 | 9 | 9 | 9 | schematic | convert |
| endpoint-fit error, resolved codes (LSB) | 0.188 | 0.427 | 0.509 | 1 (on the extracted array) | schematic | convert |
| comparator noise, estimate (mV rms) | 0.218 | 0.376 | 0.239 | 0.8 | schematic | comparator_noise |
| comparator offset, worst of 30 seeds (mV) | 7.15 | | | 10 | schematic | comparator_offset |
| comparator decision for 0.23 mV (ns) | 8.8 | 78.0 | 5.1 | 150 at ss_cold (plan) | schematic | comparator_decision |
| comparator energy a decision (pJ) | 0.493 | 0.383 | 0.684 | 0.5 (plan, missed at ff_hot) | schematic | comparator_decision |
| sampling time constant, worst (ns) | 1.61 | 4.62 | 1.09 | 5 (plan) | schematic | switch_resistance |
| sampling time-constant spread (ns) | 0.38 | 2.99 | 0.12 | 2 (plan, missed at ss_cold) | schematic | switch_resistance |
| hold droop over 4.6 us (LSB) | 0.002 | 0.012 | 0.166 | 0.25 at ff_hot (plan) | schematic | hold_droop |
| comparator threshold shift, array switched (mV) | 0.018 | −0.006 | 0.000 | | schematic | kickback |
| total power at 200 kS/s (uW) | 6.64 | | | 10 (stretch 6, missed) | schematic | power |
| of which logic (uW) | 4.57 | | | 5.5 (plan) | schematic | power |
| VREF energy against the closed form (%) | 5.47 | | | 15 | schematic and closed form | power |
| CPU time of one conversion (s) | about 360 | | | | schematic | convert |
| flip-flops in the logic | 46 | | | | synthesis (41 dfrtp_1, 5 dfstp_1, 3 dlclkp_1 clock gates, 173 cells, 1973 um²) | make logic, Yosys stat |

The endpoint-fit row of the specification is for the extracted array; the schematic figures above meet its limit, and the extracted one waits for the drawn array. The testmode bench takes about four hours of CPU a corner; its one finished run, at ff_hot, put the test-mode levels 0.31 to 0.58 LSB below the normal ones with four of its eight bisections at the edge of their window, so it gave no figure and the cause is still open. SNDR, DNL, the model's agreement, the logic's flow and the layout are not built yet. signoff/pending lists every open item.

## Using it

Two commands do all of the set-up on a fresh machine:

| command | what it does |
|---|---|
| `make` | builds the logic netlist and converts the nine DC inputs on transistors at typical, printing the codes |
| `make check` | builds everything from source, runs the tests, runs `signoff run` on each configuration in signoff/ and prints signoff/pending |

`make characterise` runs the block characterisation outside CI (switch resistance, DAC settling, hold droop, comparator decision time and kickback), and `make testmode` the testmode bench at typical (`TESTMODE_CORNERS="tt ss_cold ff_hot"` for all three), with results recorded in doc/.

The project needs `signoff`, the sign-off command installed on this machine, along with ngspice, Yosys, Icarus Verilog, Magic and the SKY130 kit under $PDK_ROOT. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Layout of the repository

| folder | content |
|---|---|
| analog/ | the top level and one SPICE subcircuit a block, and the array's generator |
| rtl/ | the SAR logic in SystemVerilog |
| logic/ | synthesis and the netlist-to-SPICE script |
| benches/ | ngspice testbenches and the characterisation configuration |
| tousar/ | measurement code (codes, endpoint fit, power, VREF energy) |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, the logic testbench, planted faults and test cases |
| doc/ | design notes, the design review table and the failure log |
