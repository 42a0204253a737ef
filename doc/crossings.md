# Corner crossings

CI judges the blocks at tt, ss_cold (1.62 V, −40 C, high R and C) and ff_hot (1.98 V, 105 C, low R and C). Those corners pair slow devices with low supply and cold, and fast devices with high supply and heat. The supply and temperature ranges also allow the crossings below, so the shortest bench of each analog block is run once at each of them outside CI with `make crossings`. The configuration is benches/crossings.toml, and ss_cold is repeated there because most of these benches do not run in CI.

| corner | process | VDD (V) | temperature (C) | R and C | what it stresses |
|---|---|---|---|---|---|
| ss_cold | ss | 1.62 | −40 | high | as in CI |
| ff_hot_low_supply | ff | 1.62 | 105 | low | leakage with the least gate drive |
| ss_cold_low_rc | ss | 1.62 | −40 | low | slow devices on the smallest units |
| ff_hot_high_rc | ff | 1.98 | 105 | high | fast devices on the largest units |

Each run's summary, its figures and its CPU time go to build/crossings/BENCH.CORNER.txt, and its deck and log to the folder of the same name. The make target runs one simulation at a time.

## Results

The block figures below are from Magic's extractions of the drawn sampling gate, drivers, comparator and array, with the kit's sky130 models, on commit 26b4a41 (the comparator's on commit 835d30f, with its long reset switches, and the sampling gate's and the driver's benches on commit 4714a2d, whose gate, driver and array are the same). The tables of the schematic blocks with estimated loads that came before are in the history of this file.

Sampling gate, from switch_resistance (time constant including the 100 ohm source and the drivers' VCM gates, over 0.03 to 1.17 V) and hold_droop.

| figure | ss_cold | ff_hot_low_supply | ss_cold_low_rc | ff_hot_high_rc | plan |
|---|---|---|---|---|---|
| worst time constant (ns) | 4.92 | 1.62 | 3.41 | 1.69 | ≤ 5 |
| time-constant spread (ns) | 3.20 | 0.37 | 2.22 | 0.18 | ≤ 2 |
| worst resistance, 0 to 1.2 V (ohm) | 543 | 200 | 542 | 131 | |
| gate's capacitance on a top plate (fF) | 31.3 | 29.7 | 31.3 | 28.8 | |
| hold droop, 4.6 us (LSB) | 0.00002 | 0.183 | 0.00008 | 0.105 | ≤ 0.25 |
| sampling error off the line (LSB) | 0.52 | 0.42 | 0.74 | 0.13 | |

Array and drivers, from dac_settling, 208 ns after the clock edge.

| figure | ss_cold | ff_hot_low_supply | ss_cold_low_rc | ff_hot_high_rc | plan |
|---|---|---|---|---|---|
| 1 LSB (mV) | 2.282 | 2.261 | 2.254 | 2.286 | |
| group 8 error (LSB) | 0.0007 | 0.0011 | 0.0010 | 0.0008 | ≤ 0.1 |
| group 0 error (LSB) | 0.0002 | 0.0002 | 0.0002 | 0.0001 | ≤ 0.1 |
| driver's capacitance on a group's bottom plate (fF) | 39.9 | 60.8 | 39.9 | 58.5 | |

Comparator, from comparator_decision, comparator_noise and kickback.

| figure | ss_cold | ff_hot_low_supply | ss_cold_low_rc | ff_hot_high_rc | target |
|---|---|---|---|---|---|
| decision time for ±0.23 mV (ns) | 149.7 | 13.1 | 149.7 | 6.9 | ≤ 150 (plan) |
| energy a decision (pJ) | 0.501 | 0.572 | 0.501 | 0.931 | ≤ 0.5 (plan) |
| input-referred noise, estimate from .noise (mV rms) | 0.357 | 0.186 | 0.357 | 0.179 | ≤ 0.8 (specification) |
| threshold shift, array switched (mV) | 0.000 | −0.264 | 0.000 | 0.123 | |

The decision and noise benches load the comparator with ideal capacitors, so their R and C crossings repeat the figures of ss_cold and ff_hot on the comparator's own extraction, which the R and C corners change only through its wiring.

Every block works at every crossing, and the comparator's noise meets the specification's limit at each. The misses and the figures to watch are these.

- The time-constant spread misses the plan's 2 ns at ss_cold (3.20 ns) and at ss_cold_low_rc (2.22 ns), and the worst time constant at ss_cold, 4.92 ns, leaves 0.08 ns to the plan's 5 ns. This is the trade of the 44 um sampling PMOS, which halves its channel charge at the cost of spread (the sampling gate's design note). It was not changed.
- The sampling error off the line is largest at ss_cold_low_rc, 0.74 LSB, against 0.52 LSB at ss_cold, for the reason given before: the PMOS channel charge left on the plates moves the smaller low-cap units further. The converter was not run there on the drawn blocks.
- The comparator's decision at ss_cold takes 149.7 ns against the plan's 150 ns, with the drawn wiring on its nodes and the long reset switches that hold its offset at ff_hot (78 ns on the schematic with minimum switches and estimated loads).
- The comparator's energy misses the plan's 0.5 pJ at ff_hot_high_rc (0.931 pJ), at ff_hot_low_supply (0.572 pJ) and by 0.001 pJ at ss_cold. It is on the pending list with the ff_hot figure.
- The comparator's threshold moves by 0.26 mV (0.12 LSB) between every group at VCM and every group switched at ff_hot_low_supply, as on the schematic (0.32 mV), for the reason given in the history of this file: at 1.62 V the pull-down NMOS is weaker than the LVT pull-up, so part of the kick turns differential.

## Converter

`make crossings-convert` runs the convert bench at ss_cold_low_rc, where the sampling error grew, and at ff_hot_low_supply, where the kickback grew, on the extracted array with the logic co-simulated. It has not been run on the drawn gate, drivers and comparator; the runs below had them as schematics. The first runs were on commit 09fb081, before the SAR register was clock-gated by group. The later runs, at ff_hot_low_supply on commit c0ed3d3 and at ss_cold_low_rc on commit edfdcd1, have the clock-gated register and the convert bench as a command bench with the model's prediction. The two commits differ only in the flow's files.

| figure | ss_cold_low_rc, 09fb081 | ff_hot_low_supply, 09fb081 | ss_cold_low_rc, edfdcd1 | ff_hot_low_supply, c0ed3d3 | limit |
|---|---|---|---|---|---|
| codes | 70 180 291 402 512 622 732 844 954 | no figure | 70 180 292 402 512 622 732 843 954 | 68 178 289 400 512 624 735 846 956 | |
| good codes | 9 | no figure | 9 | 9 | 9 |
| endpoint-fit error (LSB) | 0.615 | no figure | 0.640 | 0.572 | 1 |
| model against transistors (LSB) | | | 0.286 | 0.349 | 0.5 |
| CPU (s) | 717 | 689 | 423 | 461 | |

At ss_cold_low_rc on 09fb081 the row is met. Three of the resolved codes (the second, seventh and eighth) are clipped to their cells' edges, and the threshold's bounds cross by 0.25 mV, with three decisions on the wrong side of any single threshold. An earlier run there, before the co-simulated gates were given their path's register delay, lost a group move in one frame and read 1.58 LSB (the failure log). On edfdcd1 it reads 0.640 LSB, with two codes moved by one (292 for 291 and 843 for 844) and again three decisions on the wrong side of any single threshold.

At ff_hot_low_supply on 09fb081 the bench printed no figure, because in the frame for code 300 the top plates moved by −12.65 mV between the last two decisions, where one unit is −2.29 mV. A rerun with the logic's UP and DN and the comparator's nodes saved shows why. DN0 was set at R1 of that frame, during sampling, although the clear at R0 had just reset it, and at R11 UP0 rose beside it, so both of group 0's drivers pulled at once and both bottom plates sat at 0.84 V. The top plates took the extra charge. With that RTL the flip-flop's data is the clear's complement and the group's own output, so right after R0 it rises for as long as the old DN0 takes to fall, and then falls again. The flip-flop took a 1 at R1, 416 ns later, which the logic no longer drove, so the co-simulation lost a change on that path, either DN0's fall on its way into Icarus or the data's fall on its way out. The design note on co-simulation describes how d_cosim loses changes that come close together. The hardware would not see it. With the clock-gated register a group's data no longer depends on the clear, and its clock stays off between the clear and the group's decision. On c0ed3d3 the converter at ff_hot_low_supply meets every row. Its threshold's bounds cross by 0.56 mV, with three decisions on the wrong side of any single threshold, at the crossing where the kickback bench moved the threshold most.

## CPU time

One ngspice thread a run, user plus system time of the whole `signoff sim` call, with several of these runs and other simulations sharing the machine.

| bench | ss_cold | ff_hot_low_supply | ss_cold_low_rc | ff_hot_high_rc |
|---|---|---|---|---|
| switch_resistance | 112 s | 126 s | 93 s | 101 s |
| hold_droop | 103 s | 89 s | 74 s | 75 s |
| dac_settling | 145 s | 148 s | 146 s | 110 s |
| comparator_decision | 4 s | 4 s | 4 s | 5 s |
| comparator_noise | 11 s | 11 s | 12 s | 10 s |
| kickback | 134 s | 107 s | 126 s | 104 s |

The 24 runs took 1,854 s of CPU in all. The comparator's three benches were run again on commit 835d30f, each bench's four corners in one `signoff sim` call beside seven other simulations, and took 17 s, 52 s and 1,040 s of CPU (decision, noise and kickback); the table keeps the earlier runs' times. hold_droop now integrates with gear at reltol 1e-4 (the failure log).
