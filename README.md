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

The macro is drawn whole: the capacitor array, the sampling gate, the 18 bottom-plate drivers and the comparator placed and wired as the analog core tousar_analog, and the core and the routed logic inside a VDD and VSS ring (layout/tousar_analog.py, layout/tousar.py). The core and the macro are DRC clean in Magic's full rules and the kit's KLayout deck, keep the implant's enclosure of diffusion and tap (the kit's rules nsd.5a and psd.5a, which that deck leaves out and the tests check with layout/implants.py), and are matched in netgen, the macro against its schematic with the routed logic as kit cells, and `make layout` writes the macro's GDS and its LEF. Every converter bench simulates Magic's extraction of the whole core, so the wiring between the blocks is in every figure. In convert and testmode the synthesised logic runs in Icarus through ngspice's d_cosim, with every kit cell at a boundary to an analog block kept as extracted transistors. The power bench runs the routed logic, its clock tree included, with every cell as transistors, and signoff/tousar_macro.toml simulates the extracted macro, its logic as transistors, for the macro's own power row. SNDR and DNL come from the error and energy model (the model note), which takes the extracted core's capacitances and block runs at the same corner. Noise figures are estimates from .noise, because ngspice devices make no noise in a transient.

The run column names the bench (`signoff sim signoff/tousar.toml BENCH --corner CORNER`, or the configuration named), and the record of runs gives the commit, the CPU time and the main figures of each. Every figure in the table comes from the timed CI run of commit 503cd7b, whose `.ci/run` took 64 minutes and 13,972 s of CPU in all, against the budget of 10,000 s. That is over the budget. The CI of commit 742a72d took 44 minutes and 8,905 s, and since then the comparator's offset at three corners adds 180 runs, about 1,050 s, and the same decks ran more slowly on this host (the record of runs). The datasheet has every figure with its source and run, and the main curves.

| figure | tt | ss_cold | ff_hot | limit | source | run |
|---|---|---|---|---|---|---|
| good codes of the nine DC inputs | 9 | 9 | 9 | 9 | extracted core | convert, CI of commit 503cd7b |
| endpoint-fit error, resolved codes (LSB) | 0.258 | 0.418 | 0.637 | 1 | extracted core | convert, CI of commit 503cd7b |
| model against transistors, DC code errors (LSB) | 0.250 | 0.334 | 0.180 | 0.5 | extracted core and model | convert, CI of commit 503cd7b |
| SNDR, −0.5 dBFS at 99.6 kHz (dB) | 60.2 | 58.5 | 60.4 | 56 at the worst corner (stretch 59, missed) | model on the extracted core | model, CI of commit 503cd7b |
| DNL, worst of 200 mismatch draws (LSB) | 0.133 | 0.124 | 0.144 | 0.6 | model on the extracted core | model, CI of commit 503cd7b |
| test-mode against normal transitions, T(513) and T(768) (LSB) | 0.031 | 0.031 | 0.031 | 0.5 | extracted core | testmode, CI of commit 503cd7b |
| total power at 200 kS/s (uW) | 8.341 | | | 10 (stretch 6, missed) | extracted core, routed logic as transistors | power, CI of commit 503cd7b |
| total power of the extracted macro at 200 kS/s (uW) | 9.183 | | | 10 (stretch 6, missed) | extracted macro, logic included | power, signoff/tousar_macro.toml, CI of commit 503cd7b |
| VREF energy against the model's closed form (%) | 7.26 | | | 15 | extracted core and model | power, CI of commit 503cd7b |
| routed logic: violations, worst setup and hold slack (ns) | 0, 55.323, 0.123 | | | 0, ≥ 0, ≥ 0 | layout of the logic, worst of the slow and fast corners, 5% derate | flow, CI of commit 503cd7b |
| comparator offset, worst of 30 seeds (mV) | 7.33 | 7.69 | 6.83 | 10 | extracted comparator | comparator_offset, CI of commit 503cd7b |
| comparator noise, estimate (mV rms) | 0.153 | 0.357 | 0.179 | 0.8 | extracted comparator | comparator_noise, CI of commit 503cd7b |
| held value of the nine DC inputs, endpoint-fit error (LSB) | 0.326 | 0.448 | 0.196 | 1 | extracted gate on the extracted array | signoff/tousar_sample.toml, CI of commit 503cd7b |
| driver settling, group 8, worst of the moves (LSB) | 2.2e-12 | 8.6e-5 | 8.6e-5 | 0.1 | extracted driver on the extracted array | signoff/tousar_driver.toml, CI of commit 503cd7b |
| array DNL without mismatch (LSB) | 0.076 | 0.063 | 0.092 | 0.6 | extracted array | signoff/tousar_cdac.toml, CI of commit 503cd7b |
| worst coupling of a clocked or data wire to a top plate (fF) | 0.0061 | 0.0061 | 0.0061 | 0.05 (the plan's budget) | extracted core | model, CI of commit 503cd7b |
| top-plate parasitic a side, with the gate's and comparator's devices (% of the array) | 3.17 | 2.74 | 3.64 | 3 (the plan's budget, missed) | extracted core and model | model, CI of commit 503cd7b |
| macro size (um) | 416.2 x 130.8 | | | 0.1 mm² (the plan's budget) | layout | make layout, CI of commit 503cd7b |
| DRC errors in Magic and KLayout, LVS | 0, 0, match | | | 0, 0, match | macro layout | signoff/tousar_macro.toml, CI of commit 503cd7b |
| implant enclosure misses, nsd.5a and psd.5a | 0 | | | 0 | every drawn layout and the macro | tests/test_implants.py, CI of commit 503cd7b |

The macro as layout/tousar.py draws it, 416 x 131 um (`make layout-picture`): the array's two sides with the sampling gate and the comparator between them, the driver row and its control tracks below, and the routed logic on the right, inside the VSS and VDD rings.

![Layout of the macro](doc/layout_macro.png)

## Known issues

`signoff run` judges DRC with Magic's full rules and the kit's KLayout deck, and that deck has no rule for the implant's enclosure of diffusion and tap (nsd.5a and psd.5a, 0.125 um). layout/implants.py checks those two rules on every drawn block, the core and the macro in `make test` (tests/test_implants.py). A miss among rules that the sign-off command does not show is listed here by its name, not in signoff/pending. None is open.

The logic is placed and routed by the kit's OpenROAD flow with no violation and positive slack at the slow and fast corners, as the design note on its layout describes. The block benches at the crossings of the supply and temperature ranges were run again on the drawn blocks (the crossings note). signoff/pending lists every open item.

## Using it

Two commands do all of the set-up on a fresh machine:

| command | what it does |
|---|---|
| `make` | builds the logic through the flow and draws every layout, then converts the nine DC inputs on the extracted core at typical, printing the codes |
| `make check` | builds everything from source, runs the tests, runs `signoff run` on each configuration in signoff/ and prints signoff/pending |

Longer runs outside CI, with results recorded in doc/:

| command | what it runs |
|---|---|
| `make characterise` | switch resistance, DAC settling, hold droop, comparator decision time and energy, kickback |
| `make testmode-null` | T(512), the null check, and T(256), then T(513) with one test frame 0.6 V below it, at every corner |
| `make crossings` | the shortest bench of each analog block at the crossings of the supply and temperature ranges |
| `make crossings-convert` | the converter at the two crossings where the block figures moved most |
| `make layout`, `make layout-picture` | the drawn blocks', the core's and the macro's GDS and the macro's LEF under build/layout, and their pictures in doc/ |
| `make pin-table` | the macro's pin table, printed from its LEF |
| `make convert-between` | the converter and the model on nine inputs between the nine of the convert bench, at every corner |
| `make plots` | the model and convert benches at typical, then the datasheet's curves in doc/ (needs matplotlib) |
| `make flow`, `make flow-picture` | the logic through the kit's OpenROAD flow under build/flow, and its picture in doc/ |
| `make flow-power` | an OpenSTA estimate of the routed logic's power at typical |

The project needs `signoff`, the sign-off command installed on this machine, along with ngspice (with d_cosim and Icarus's ivlng library), Yosys, Icarus Verilog, Magic, netgen, KLayout's Python module and the SKY130 kit under $PDK_ROOT. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Layout of the repository

| folder | content |
|---|---|
| analog/ | the top levels and one SPICE subcircuit a block, and the array's generator |
| layout/ | one klayout.db script a drawn block, the core's and the macro's scripts, the layers and vias they share, the LEF writer and pin table, the implant-enclosure check, and the scripts that draw the pictures |
| rtl/ | the SAR logic in SystemVerilog |
| logic/ | synthesis, the netlist-to-SPICE script and the co-simulation split |
| flow/ | the OpenROAD flow's configuration, constraints, timing and figures of the routed logic |
| benches/ | ngspice testbenches and the characterisation configuration |
| tousar/ | measurement code (codes, endpoint fit, power, VREF energy, held values, comparator energy) |
| runners/ | the convert and power benches' drivers, which run the transistors and the model and compare them |
| model/ | the error and energy model, its block runs, its bench and the datasheet's curves |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, the logic testbench, planted faults and test cases |
| doc/ | design notes, the design review table and the failure log |
