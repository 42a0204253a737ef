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

Every figure is from the schematic (no block is drawn yet) with the kit's sky130 models, junction areas on every device and estimated wire loads. The logic is the synthesised netlist as the kit's extracted cells. Noise figures are estimates from .noise, because ngspice devices make no noise in a transient. The run column names the bench (`signoff sim signoff/tousar.toml BENCH --corner CORNER`, or `benches/characterise.toml`).

| figure | tt | ss_cold | ff_hot | limit | source | run |
|---|---|---|---|---|---|---|
| good codes of the nine DC inputs | 9 | not run | not run | 9 | schematic | convert |
| endpoint-fit error, resolved codes (LSB) | see below | not run | not run | 1 | schematic | convert |
| comparator noise, estimate (mV rms) | 0.373 | 0.187 | 0.504 | 0.8 | schematic | comparator_noise |
| comparator offset, worst of 30 seeds (mV) | 6.51 | | | 10 | schematic | comparator_offset |
| comparator decision for 0.23 mV (ns) | 6.3 | 91.6 | 3.8 | 150 at ss_cold | schematic | comparator_decision |
| comparator energy a decision (pJ) | 0.264 | 0.143 | 0.485 | 0.5 (plan) | schematic | comparator_decision |
| sampling time constant, worst (ns) | 1.59 | 4.59 | 1.08 | 5 (plan) | schematic | switch_resistance |
| hold droop over 4.6 us (LSB) | 0.001 | 0.004 | 0.163 | 0.25 at ff_hot (plan) | schematic | hold_droop |
| total power at 200 kS/s (uW) | see below | | | 10 | schematic | power |
| VREF energy against the closed form (%) | see below | | | 15 | schematic and model | power |

The testmode transitions, SNDR, DNL and the model's agreement are not built yet. signoff/pending lists them with every other open item.

## Using it

Two commands do all of the set-up on a fresh machine:

| command | what it does |
|---|---|
| `make` | builds the logic netlist and converts the nine DC inputs on transistors at typical, printing the codes |
| `make check` | builds everything from source, runs the tests, runs `signoff run` on each configuration in signoff/ and prints signoff/pending |

`make characterise` runs the block characterisation outside CI (switch resistance, DAC settling, hold droop and comparator decision time), with results recorded in doc/.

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
