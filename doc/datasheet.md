# Tousar datasheet

Tousar is a 10-bit, 200 kS/s differential SAR ADC hard macro on SKY130 for always-on telemetry. It samples the input on the top plates of two binary arrays of 512 cap_mim_m3_1 units with Vcm-based switching, decides with a PMOS-input StrongARM comparator, and runs from one 2.4 MHz clock. A test mode lets a tester load a DAC code and read one comparator decision, so each transition level can be found without a histogram.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.8 V analog and logic supply, ground |
| VREF | reference | 1.2 V, to which the bottom plates switch up |
| VCM | reference | 0.6 V, the bottom plates' rest level and the input common mode |
| VINP, VINN | analog in | differential input, common mode at VCM |
| CLK | in | 2.4 MHz clock, 12 cycles a conversion |
| RST_N | in | asynchronous reset, low active |
| TEST_EN | in | selects test frames, sampled at R0 |
| SCAN_EN | in | with TEST_EN, shifts SCAN_IN into the code register on every rising edge |
| SCAN_IN | in | test code, MSB first |
| DOUT9 .. DOUT0 | out | code of the last conversion, offset binary |
| EOC | out | high for one cycle after DOUT loads |
| DEC | out | in a test frame, the comparator's decision on the code's lowest set bit |
| SCAN_OUT | out | bit shifted out of the code register, for read-back |

## Timing

A conversion takes 12 cycles of CLK, counted from the rising edge R0.

| cycles | what happens |
|---|---|
| 0 and 1 | SAMPLE high, the top plates track the input for 833 ns, every bottom plate at VCM |
| 2 | SAMPLE falls at R2, the comparator decides D9 while CLK is low |
| 3 to 11 | at each rising edge the group below the last decision moves, and the comparator decides the next bit while CLK is low |
| next R0 | DOUT loads, EOC is high for one cycle, and the next sample starts |

A test code is loaded by ten rising edges with TEST_EN and SCAN_EN both high, which also abort any frame in progress. With TEST_EN high and SCAN_EN low, each frame forces the groups above the code's lowest set bit j as the code says and registers the decision on bit j on DEC at the end of the frame. DEC is high when the input lies above the transition level T(k) between codes k − 1 and k. Keep the differential input within ±0.6 V of T(k) in test frames, so that both top plates stay between the rails.

## Operating conditions

| corner | process | VDD | temperature | R and C |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| ss_cold | ss | 1.62 V | −40 C | high |
| ff_hot | ff | 1.98 V | 105 C | low |

VREF is 1.2 V through 50 Ω and VCM 0.6 V through 200 Ω at every corner. The inputs are driven through 100 Ω and CLK through 50 Ω with 1 ns edges.

## Performance

The source column says what was simulated. Extracted means Magic's extraction of the drawn layout, and every converter bench simulates the extracted array, sampling gate, drivers and comparator, with estimated wiring between them until the macro is assembled. Model means the error and energy model (doc/model.md) with block runs on the same netlists at the same corner. Noise figures are estimates from .noise, because ngspice devices make no noise in a transient. Each run is `signoff sim signoff/tousar.toml BENCH --corner CORNER` unless another configuration is named, and the record of runs gives the commit and CPU of each. CI means the timed CI run of commit 26b4a41.

| figure | tt | ss_cold | ff_hot | limit | source | run |
|---|---|---|---|---|---|---|
| good codes of the nine DC inputs | 9 | 9 | 9 | 9 | extracted blocks | convert, CI |
| endpoint-fit error of the resolved codes (LSB) | 0.295 | 0.448 | 0.593 | ≤ 1 | extracted blocks | convert, CI |
| model against transistors, code errors (LSB) | 0.236 | 0.152 | 0.223 | ≤ 0.5 | extracted blocks and model | convert, CI |
| SNDR, −0.5 dBFS at 99.6 kHz (dB) | 59.9 | 58.4 | 60.3 | ≥ 56 (stretch 59, missed at ss_cold) | model | model, CI |
| DNL, worst of 200 mismatch draws (LSB) | 0.150 | 0.138 | 0.165 | ≤ 0.6 | model | model, CI |
| DNL of the array without mismatch (LSB) | 0.076 | 0.063 | 0.092 | ≤ 0.6 | extracted array | signoff/tousar_cdac.toml cdac_weights, CI |
| full scale, differential (V) | ±1.165 | ±1.170 | ±1.160 | | model | model, CI |
| clip margin of the −0.5 dBFS sine (mV) | 65.1 | 65.4 | 64.7 | | model | model, CI |
| test-mode against normal transitions, T(513) and T(768) (LSB) | 0.031 | 0.344 | 0.031 | ≤ 0.5 | extracted blocks | testmode, CI |
| comparator noise, estimate (mV rms) | 0.239 | 0.382 | 0.289 | ≤ 0.8 | extracted comparator | comparator_noise, CI |
| comparator offset, worst of 30 seeds (mV) | 8.33 | | | ≤ 10 | extracted comparator | comparator_offset, CI |
| held value of the nine DC inputs, endpoint-fit error (LSB) | 0.326 | 0.448 | 0.196 | ≤ 1 | extracted gate on the extracted array | signoff/tousar_sample.toml, CI |
| driver settling, group 8, worst of the moves (LSB of one side) | 2.0e-12 | 8.6e-5 | 8.6e-5 | ≤ 0.1 | extracted driver on the extracted array | signoff/tousar_driver.toml, CI |
| sampled charge noise, estimate (mV rms) | 0.040 | 0.032 | 0.049 | | model, from each top plate's held capacitance | model, CI |
| array bounce at each decision, estimate (mV rms) | 0.120 | 0.107 | 0.138 | | model, .noise with the gate off | model, CI |
| total power at 200 kS/s (uW) | 6.736 | | | ≤ 10 (stretch 6, missed by 0.736) | extracted blocks | power, CI |
| of which the logic (uW) | 4.136 | | | | extracted blocks | power, CI |
| VREF energy against the model's closed form (%) | 5.64 | | | ≤ 15 | extracted blocks and model | power, CI |
| logic bench failures, unknown outputs after reset | 0, 0 | | | 0, 0 | RTL and gate netlist | logic, CI |
| routed logic: violations after routing | 0 | | | 0 | layout of the logic, slow and fast corners | flow, CI |
| routed logic: worst setup slack (ns) | 55.570 | | | ≥ 0 | layout of the logic, worst of slow and fast, 5% derate | flow, CI |
| routed logic: worst hold slack (ns) | 0.125 | | | ≥ 0 | layout of the logic, worst of slow and fast, 5% derate | flow, CI |
| comparator decision for 0.23 mV (ns) | 12.0 | 134.8 | 6.8 | | extracted comparator | benches/characterise.toml comparator_decision, commit 26b4a41 |
| comparator energy a decision (pJ) | 0.660 | 0.491 | 0.914 | | extracted comparator | benches/characterise.toml comparator_decision, commit 26b4a41 |
| comparator memory, threshold after a high less after a low decision (mV) | 0.030 | 0.002 | 0.154 | | extracted comparator | benches/characterise.toml comparator_memory, commit 26b4a41 |
| sampling time constant, worst over 0.03 to 1.17 V (ns) | 1.71 | 4.92 | | | extracted gate and driver | benches/characterise.toml switch_resistance (tt) and benches/crossings.toml (ss_cold), commit 4714a2d |
| unit capacitance (fF) | 9.245 | 11.239 | 7.517 | | kit model | model, CI |
| top-plate parasitic of the array a side (fF) | 43.1 | 43.1 | 43.1 | | extracted | signoff/tousar_cdac.toml cdac_weights, commit b374aac |

The limits are the specification's rows. SNDR and DNL are judged at the worst corner, the comparator offset and power at tt, and the others at every corner. The SNDR record takes the first mismatch draw, the sampled charge noise once a sample, the comparator noise with the array's bounce at each decision, all as seeded Gaussian draws, and the sampling gate's measured tracking error. The stretch SNDR of 59 dB is missed at ss_cold, the corner with the largest comparator noise estimate. The stretch power of 6 uW is missed. The logic draws 4.136 uW, and the drawn comparator's wiring raised the VDD supply from 1.654 uW (with the comparator's schematic, commit 4714a2d) to 2.017 uW. The test-mode transition at T(768) moved by 0.344 LSB at ss_cold on the drawn blocks, against 0.031 LSB before; the row is met, and the cause has not been looked into yet. The driver's settling is read in units of group 8's one-sided step over 256, half the converter's LSB. The comparator's decision time is for ±0.23 mV taken about zero, outside its threshold with no mismatch (0.04, 0.07 and −0.17 mV at tt, ss_cold and ff_hot) and outside the band over which it remembers its last decision (at most 0.15 mV wide, at ff_hot, against 0.18 mV on the schematic).

The flow's rows are the worst of the kit's slow and fast Liberty corners, whatever the bench's corner. The power bench simulates the synthesised logic, which has no clock tree. The routed block adds nine clkbuf_4, and OpenSTA estimates the routed logic at 4.59 uW at tt with each gated clock at its rate in a conversion, against the 3.93 uW of logic supply that the power bench measured before the blocks were drawn. The nine tree buffers with their wires take about 1.2 uW of that estimate (doc/flow.md). These are estimates, not simulations.

## Curves

The spectrum of the model's coherent record at tt (model bench, CI of commit baf5fbb):

![Spectrum of the coherent record](model_spectrum.png)

DNL and INL over codes at tt, for the array as extracted and for the worst of the 200 mismatch draws (model bench, CI of commit baf5fbb):

![DNL and INL](model_linearity.png)

The nine DC inputs on transistors at tt against the ideal transfer, with the model's predicted code errors (convert bench, CI of commit baf5fbb):

![Nine DC codes](dc_codes.png)

`make plots` reruns both benches at tt and redraws these three pictures with model/plots.py, which needs matplotlib.

The capacitor array as drawn by layout/tousar_cdac.py:

![Layout of the capacitor array](layout_cdac.png)

The comparator, the sampling gate and one driver as their scripts draw them (layout/plot_blocks.py):

![Layouts of the comparator, the sampling gate and a driver](layout_blocks.png)

The SAR logic as routed by the kit's OpenROAD flow (flow/picture.py, `make flow-picture`):

![Routed SAR logic](flow_logic.png)
