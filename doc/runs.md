# Record of runs

Each entry names the bench, the corner, the netlist and what the run printed. Runs go through `signoff sim` (or `signoff run` in CI) on one ngspice thread a run. The runs of one day shared an 8-core machine, several at a time, so wall times are longer than CPU times, and CPU times are user plus system time of the whole `signoff sim` call.

## Seventh round: the implant's enclosure in the driver

### While changing

layout/implants.py on the GDS of commit 9b2880c: 5 misses in tousar_driver (nsd.5a at the pull-down's drain on the right side, psd.5a at both ends of both p-taps), 10 in tousar_analog and 10 in tousar, the two driver rows' ends; none in the comparator, the sampling gate, the array or the routed logic. On commit 503cd7b's GDS it finds none (the array has no diffusion or tap, and the check reads 0 shapes there). `signoff run signoff/tousar_driver.toml --only drawn` and `signoff run signoff/tousar_macro.toml --only drawn` passed DRC, LVS, pex and LEF on the changed layouts (7 s and 17 s for DRC). The driver's extraction differs from the earlier one in the pull-down's drain (ad 0.44 against 0.45 um², pd 2.88 against 2.9 um) and by under 0.01% in six wiring capacitances.

### CI, timed

.ci/run on a clean clone of commit 503cd7b in /tmp/CI_Implant.HXoE with an empty HOME (the clone and `HOME=$(mktemp -d) bash .ci/run`, under /usr/bin/time -v), with nothing else of ours running on the 8-core machine: 395 tests passed, and `signoff run` ended SIGNOFF PASS on all six configurations: signoff/tousar.toml (17 of 17 rows, 6 of 6 planted faults caught), signoff/tousar_macro.toml (total_power and its stretch row printed, DRC, LVS and LEF passed, both planted faults caught), and the four blocks'. It took 63 min 57 s of wall time and 13,972 s of CPU (13,851 s user and 121 s system), against the budget of 10,000 s.

The same run on a clean clone of commit d53c190, whose implant check takes its layers from the kit's table in layout/kit.py and which otherwise changes only documents and the pending CPU row's text, in /tmp/CI_Layers.TGT3 with an empty HOME: 395 tests, SIGNOFF PASS on all six configurations, every configuration's values.csv the same as in the run of 503cd7b, 64 min 41 s of wall time and 14,070 s of CPU (13,952 s user and 118 s system).

| row | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| function (good codes) | 9 | 9 | 9 | 9 |
| dc_endpoint_error (LSB) | 0.258 | 0.418 | 0.637 | 1 |
| model_agreement (LSB) | 0.250 | 0.334 | 0.180 | 0.5 |
| testmode_transitions (LSB) | 0.031 | 0.031 | 0.031 | 0.5 |
| comparator_noise, estimate (mV rms) | 0.153 | 0.357 | 0.179 | 0.8 |
| comparator_offset, worst of 30 seeds (mV) | 7.33 (sample 18) | 7.69 (sample 18) | 6.83 (sample 18) | 10 |
| sndr (dB) | 60.17 | 58.47 | 60.35 | 56 (stretch 59) |
| dnl, worst of 200 draws (LSB) | 0.133 | 0.124 | 0.144 | 0.6 |
| total_power (uW) | 8.341 (VDD 2.122, logic 5.632, VREF 0.593) | | | 10 (stretch 6) |
| vref_energy (%) | 7.26 | | | 15 |
| total_power on the extracted macro (uW), signoff/tousar_macro.toml | 9.183 (VDD 8.596, VREF 0.591) | | | 10 (stretch 6) |
| sample_endpoint_error (LSB), signoff/tousar_sample.toml | 0.326 | 0.448 | 0.196 | 1 |
| driver_settling (LSB of one side), signoff/tousar_driver.toml | 2.2e-12 | 8.6e-5 | 8.6e-5 | 0.1 |
| array_dnl (LSB), signoff/tousar_cdac.toml | 0.076 | 0.063 | 0.092 | 0.6 |
| flow: violations, setup and hold slack (ns) | 0, 55.323, 0.123 | | | 0, ≥ 0, ≥ 0 |

Codes of the convert bench: the same as in the CI of commit 835d30f at every corner. The converter's threshold, from the pairs of residue and decision, was −0.088, −0.350 and 0.124 mV. The endpoint-fit error, the model's agreement and the test mode at ss_cold and ff_hot moved against that CI, with the same codes, while the model's figures, the comparator's and the other blocks' stayed the same to the printed digit, but for the driver's settling at tt, which is at the simulator's resolution (2.2e-12 against 5.2e-13 LSB). The top-plate parasitic and the worst coupling to a top plate are as in that CI (3.17, 2.74 and 3.64%; 0.0061 fF).

The CPU is over the budget. Transient times that ngspice counted: convert 816, 831 and 804 s for the nine conversions, 138 to 158 s for the balance run and 87 to 101 s for the gain run; testmode 1,545, 1,573 and 1,528 s; power 1,312 s; the macro's power run 1,329 s. signoff printed 1,699 s of wall time for tousar.toml's rows and 416 s for its faults, and 1,358 s for the macro's rows. The item is on the pending list.

## Sixth round: the comparator's offset at every corner

### CI, timed

.ci/run on a clean clone of commit 835d30f in a mktemp folder with capitals (/tmp/CI_Offset.FRhG) and an empty HOME, under /usr/bin/time -v, with nothing else of ours running on the 8-core machine: 379 tests passed, and `signoff run` ended SIGNOFF PASS on all six configurations: signoff/tousar.toml (17 of 17 rows, 6 of 6 planted faults caught), signoff/tousar_macro.toml (total_power and its stretch row printed, DRC, LVS and LEF passed, both planted faults caught), and the four blocks'. signoff/tousar_comparator.toml held comparator_offset at all three corners and comparator_offset_ff_hot. It took 77 min 2 s of wall time and 15,916 s of CPU (15,737 s user and 180 s system), against the budget of 10,000 s.

The same run on a clean clone of commit 5b1a066, which changes only documents, the pending list's own rows, a netlist comment and one row's reason, in /tmp/CI_Final.4Dx8 with an empty HOME (the clone and `HOME=$(mktemp -d) bash .ci/run`): 379 tests, SIGNOFF PASS on all six configurations, every configuration's values.csv the same as in the run of 835d30f, 82 min 39 s of wall time and 17,574 s of CPU (17,383 s user and 191 s system).

| row | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| function (good codes) | 9 | 9 | 9 | 9 |
| dc_endpoint_error (LSB) | 0.275 | 0.408 | 0.639 | 1 |
| model_agreement (LSB) | 0.238 | 0.328 | 0.185 | 0.5 |
| testmode_transitions (LSB) | 0.031 | 0.094 | 0.094 | 0.5 |
| comparator_noise, estimate (mV rms) | 0.153 | 0.357 | 0.179 | 0.8 |
| comparator_offset, worst of 30 seeds (mV) | 7.33 (sample 18) | 7.69 (sample 18) | 6.83 (sample 18) | 10 |
| sndr (dB) | 60.17 | 58.47 | 60.35 | 56 (stretch 59) |
| dnl, worst of 200 draws (LSB) | 0.133 | 0.124 | 0.144 | 0.6 |
| total_power (uW) | 8.341 (VDD 2.122, logic 5.632, VREF 0.593) | | | 10 (stretch 6) |
| vref_energy (%) | 7.26 | | | 15 |
| total_power on the extracted macro (uW), signoff/tousar_macro.toml | 9.183 (VDD 8.596, VREF 0.592) | | | 10 (stretch 6) |
| sample_endpoint_error (LSB), signoff/tousar_sample.toml | 0.326 | 0.448 | 0.196 | 1 |
| driver_settling (LSB of one side), signoff/tousar_driver.toml | 5.2e-13 | 8.6e-5 | 8.6e-5 | 0.1 |
| array_dnl (LSB), signoff/tousar_cdac.toml | 0.076 | 0.063 | 0.092 | 0.6 |
| flow: violations, setup and hold slack (ns) | 0, 55.323, 0.123 | | | 0, ≥ 0, ≥ 0 |

Codes of the convert bench: 70 181 291 402 512 623 733 844 954 at tt, 74 184 294 403 512 622 731 841 950 at ss_cold and 66 177 289 400 512 624 736 847 958 at ff_hot. The converter's threshold, from the pairs of residue and decision, was −0.069, −0.330 and 0.139 mV, against the comparator block run's 0.073, 0.063 and 0.042 mV that the model takes, which is most of the agreement's rise at ss_cold. The testmode bench ran 18 frames at each corner with no window move.

The CPU is over the budget. Transient times that ngspice counted: convert 967, 976 and 913 s for the nine conversions, 124 to 147 s for the balance run and 58 to 75 s for the gain run; testmode 1,726, 1,809 and 1,785 s; power 1,484 s; the macro's power run 1,726 s. For the CI of commit 742a72d the same parts took 519 to 578 s, 73 to 79 s, 32 to 37 s, 963 to 1,074 s, 1,034 s and about 1,000 s. The work did not change: the gain deck of this CI, run once with this core's extraction and once with that of commit c46632e on the same machine at the same time, took 22,616 and 22,617 Newton iterations over 6,576 and 6,532 time points, and 52 and 61 s, and it took 61 s alone after the CI, against 32 to 37 s in the earlier CI. The host was therefore 1.5 to 1.9 times slower for these decks. The offset row at three corners adds 180 runs of comparator_offset (90 in tousar.toml's spec and 90 in its comparator_pair_well fault, where each had 30 before; the comparator's own configuration ran 90 in place of 30, and its own ff_hot row shares those runs), at about 5.8 s each, about 1,050 s. The item is on the pending list.

### Comparator, while designing

The worst of 30 seeds at ff_hot was 15.42 mV (sample 1) on the comparator of commit c46632e, with 8.33 mV at tt and 5.86 mV at ss_cold (`signoff sim signoff/tousar_comparator.toml comparator_offset --corner C --samples 30`). `signoff run signoff/tousar_comparator.toml -j 4` on a worktree of c46632e with the new limits ended SIGNOFF FAIL on both offset rows, in 4 min 33 s of wall time and 640 s of CPU.

The split by device used scratch decks built from those runs, with signoff's start-up file: each device's delvto moved by ±10 mV with the mismatch off (two runs a device), and every device's draw of one seed put back with the mismatch off, which gave −15.417, 3.167 and −6.333 mV for seeds 1, 2 and 3 at ff_hot, as the Monte Carlo runs did. The sizes were then tried by editing the extraction's reset switches, tail switch and cross-coupled devices (30 seeds at ff_hot and comparator_decision at ss_cold for each); the failure log has the figures. Each seed took about 5 s of CPU.

After the change, on commit 835d30f's tree, each `signoff sim` call on one core a run unless named:

| run | figures | CPU (s) |
|---|---|---|
| signoff run signoff/tousar_comparator.toml -j 8 | offset 7.33, 7.69 and 6.83 mV, sigma 2.34, 2.26 and 2.81 mV; noise 0.153, 0.357 and 0.179 mV rms | 523 (76 s of wall time) |
| comparator_offset, ff_hot, 30 seeds, -j 8 | 6.83 mV | 174 |
| comparator_offset, --samples 0 | 0.073, 0.063 and 0.042 mV | |
| comparator_noise, three corners | as above | 39 |
| signoff/tousar.toml convert, tt | 9 codes, 0.275 and 0.238 LSB | 1,120 |
| signoff/tousar.toml testmode, tt | 0.031 LSB | 1,779 |
| signoff/tousar.toml model, tt | SNDR 60.17 dB, DNL 0.133 LSB | 153 |
| signoff/tousar.toml power, tt | 8.341 uW | 1,553 |
| benches/characterise.toml comparator_decision | 12.4, 149.7 and 6.9 ns; 0.680, 0.501 and 0.931 pJ | 11 |
| benches/characterise.toml comparator_energy | 0.680, 0.498 and 0.931 pJ | 24 |
| benches/characterise.toml comparator_memory | 0.022, 0.002 and 0.096 mV | 50 |
| benches/characterise.toml kickback | shifts 0.000, 0.000 and 0.100 mV | 652 |
| benches/crossings.toml comparator_decision, noise and kickback, four corners each | the crossings note | 17, 52 and 1,040 |

The four converter runs and the four characterisation runs shared the machine, eight at a time. comparator_energy failed at tt on its first run with a timestep too small at the end of its transient, 10 ps before a clock edge; the deck now stops 50 ns earlier, and the ss_cold and ff_hot figures were the same to the last digit. `signoff run signoff/tousar_macro.toml --only drc,lvs,lef` passed after the core's VDD strap and CLKC drop moved (16 s of wall time). The two planted pair faults, applied to scratch copies of this tree, read 63.1 and −119.7 mV with no mismatch at tt.

## Fifth round: the macro

### CI, timed

.ci/run on a clean clone of commit 742a72d in a mktemp folder with capitals (/tmp/CI_Tousar.VBtS) and an empty HOME, under /usr/bin/time, with nothing else of ours running on the 8-core machine: 379 tests passed, and `signoff run` ended SIGNOFF PASS on all six configurations: signoff/tousar.toml (17 of 17 rows, 6 of 6 planted faults caught), signoff/tousar_macro.toml (total_power and its stretch row printed, DRC, LVS and LEF passed, both planted faults caught), and the four blocks'. It took 43 min 45 s of wall time and 8,905 s of CPU (8,789 s user and 116 s system), against the budget of 10,000 s; with two cores it would take about 75 minutes.

| row | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| function (good codes) | 9 | 9 | 9 | 9 |
| dc_endpoint_error (LSB) | 0.283 | 0.496 | 0.666 | 1 |
| model_agreement (LSB) | 0.199 | 0.124 | 0.163 | 0.5 |
| testmode_transitions (LSB) | 0.031 | 0.031 | 0.031 | 0.5 |
| comparator_noise, estimate (mV rms) | 0.239 | 0.382 | 0.289 | 0.8 |
| comparator_offset, worst of 30 seeds (mV) | 8.33 (sample 1) | | | 10 |
| sndr (dB) | 59.89 | 58.40 | 60.02 | 56 (stretch 59) |
| dnl, worst of 200 draws (LSB) | 0.133 | 0.124 | 0.144 | 0.6 |
| total_power (uW) | 8.199 (VDD 2.084, logic 5.526, VREF 0.595) | | | 10 (stretch 6) |
| vref_energy (%) | 7.03 | | | 15 |
| total_power on the extracted macro (uW), signoff/tousar_macro.toml | 9.040 (VDD 8.452, VREF 0.593) | | | 10 (stretch 6) |
| sample_endpoint_error (LSB), signoff/tousar_sample.toml | 0.326 | 0.448 | 0.196 | 1 |
| driver_settling (LSB of one side), signoff/tousar_driver.toml | 5.2e-13 | 8.6e-5 | 8.6e-5 | 0.1 |
| array_dnl (LSB), signoff/tousar_cdac.toml | 0.076 | 0.063 | 0.092 | 0.6 |
| flow: violations, setup and hold slack (ns) | 0, 55.323, 0.123 | | | 0, ≥ 0, ≥ 0 |

The model printed the worst coupling from a clocked or data wire to a top plate as 0.0061 fF (SAMPLE to TOPN) at every corner, against the plan's 0.05 fF, the gate's own drive at 1.49 fF, and each side's top-plate parasitic at 3.17, 2.74 and 3.64% of the array. Codes of the convert bench were the same as its separate runs'. Transient times that ngspice counted, all runs at once on the 8 cores: convert 538, 519 and 578 s for the nine conversions plus 73 to 79 s for the balance run and 32 to 37 s for the gain run; testmode 1,074, 1,067 and 963 s; power 1,034 s; the macro's power run about 1,000 s, alone once the others had ended. The spec check of signoff/tousar.toml took 1,116 s of wall time, its faults 240 s, and the macro's spec check 1,062 s.

The same run on a clean clone of commit ed611ac, which adds the model's coupling of each clocked or data wire to each top plate, in /tmp/CI_Final.8kgM with an empty HOME: 379 tests, SIGNOFF PASS on all six configurations with the same figures, 42 min 21 s of wall time and 8,151 s of CPU (8,045 s user and 105 s system).

### Layout checks and Magic's CPU

`signoff run signoff/tousar_macro.toml --only drc,lvs,lef` on commit 03a0d89 and again after the comparator's wiring was made symmetric: Magic's full rules and KLayout found no error in the core or the macro, netgen matched both, and the LEF passed signoff's lef check. `signoff extract` of tousar_analog took 2.8 s of wall time, Magic included, and of the whole macro 7.9 s, with 4,245 devices and 13,181 capacitors. Before the kit's a2111oi_0 and buf_16 were left out, Magic's rules found three licon.8a errors in the flow's routed GDS alone (5 s run).

### Benches on the extracted core, while designing

Each run is `signoff sim CONFIG BENCH --corner tt`, with up to three at once on the shared 8-core machine, CPU as user plus system from `time`.

| run | layout | figures | CPU (s) |
|---|---|---|---|
| model, tousar.toml | core, first cut | sndr_db 59.886, dnl_worst_lsb 0.133, top-plate coupling worst 0.0061 fF (SAMPLE to TOPN), the gate's own drive 1.49 fF, parasitic 67.8 fF extracted, 3.17% with the fitted 92.7 fF | 86 |
| comparator_offset and comparator_noise, tousar.toml with the core listed | comparator's own extraction | 8.333 mV (sample 1), 0.239 mV rms, the same as the timed CI of 26b4a41 | 130, 11 |
| power, tousar_macro.toml | macro, first cut | total_uw 9.144 (VDD 8.557, VREF 0.592), vref_energy_error_pct 7.29, 5 good codes | 1,011 |
| testmode, tousar.toml | core, first cut, routed co-simulation | stopped after 26 min of CPU and 67 searches; CLKC and CMP took 17.6 fF from each other | stopped |
| convert, tousar.toml | core, first cut, routed co-simulation | stopped in the threshold run: the comparator was not in the bench's netlist | 31 |
| testmode, blocks extracted apart, routed co-simulation | blocks | 0.031 LSB, 38 searches | 821 |
| convert | core, CLKC apart from CMP, CMPN as CMP's twin | 9 codes, endpoint 0.263 LSB, agreement 0.535 LSB (missed), threshold −0.78 mV | 454 |
| testmode | same | 0.031 LSB, 38 searches | 684 |
| comparator offset bench on the core, gate tracking | same | −0.458 mV against 0.042 mV for the comparator alone | about 60 |
| same | CLKC and VDD metal on both sides of the latch | 0.071 mV | about 60 |
| convert | same, routed co-simulation | 9 codes, endpoint 0.275 LSB, agreement 0.198 LSB, threshold 0.156 mV | 458 |
| testmode | same, routed co-simulation | no figure: DEC never changed in a test frame, both test searches unlocated after four moves | 1,978 |
| power, tousar_macro.toml | same | total_uw 9.040 (VDD 8.452, VREF 0.593), vref_energy_error_pct 7.22, 5 good codes | 985 |
| testmode | same, co-simulation cut from the synthesised netlist | 0.031 LSB, 38 searches | 714 |

The logic from the routed netlist, on the blocks extracted apart (commit ed404e0): convert at tt, ss_cold and ff_hot gave 9 good codes each, endpoint 0.290, 0.447 and 0.582 LSB and agreement 0.244, 0.146 and 0.224 LSB in 385, 430 and 437 s, and the power bench at tt read 7.861 uW in total and 5.292 uW for the logic, 1.156 uW more than the synthesised netlist, in 869 s. The model bench at tt, ss_cold and ff_hot on the array readers by nets (commit 61dad18, blocks apart) read the same SNDR and DNL as before, with the whole top-plate parasitic at 3.01, 2.60 and 3.44% of the array.

## Fourth round: the drawn blocks and the model's repairs

### CI, timed

.ci/run on a clean clone of commit 26b4a41 with an empty HOME, under the shell's `time`, with nothing else of ours running on the 8-core machine: 314 tests passed, and `signoff run` ended SIGNOFF PASS on signoff/tousar.toml (17 of 17 rows, 6 of 6 planted faults caught), signoff/tousar_cdac.toml, signoff/tousar_comparator.toml (its layout fault caught), signoff/tousar_driver.toml and signoff/tousar_sample.toml. The clone has no ../shared/lock, so signoff noted the lock check as not applicable there. It took 15 minutes 58 seconds and 4,856 s of CPU (4,790 s user and 66 s system) against the budget of 10,000 s. The converter's benches simulated the extracted array, sampling gate, drivers and comparator.

| row | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| function (good codes) | 9 | 9 | 9 | 9 |
| dc_endpoint_error (LSB) | 0.295 | 0.448 | 0.593 | 1 |
| model_agreement (LSB) | 0.236 | 0.152 | 0.223 | 0.5 |
| testmode_transitions (LSB) | 0.031 | 0.344 | 0.031 | 0.5 |
| comparator_noise, estimate (mV rms) | 0.239 | 0.382 | 0.289 | 0.8 |
| comparator_offset, worst of 30 seeds (mV) | 8.33 (sample 1) | | | 10 |
| sndr (dB) | 59.89 | 58.37 | 60.30 | 56 (stretch 59) |
| dnl, worst of 200 draws (LSB) | 0.150 | 0.138 | 0.165 | 0.6 |
| total_power (uW) | 6.736 (VDD 2.017, logic 4.136, VREF 0.594) | | | 10 (stretch 6) |
| vref_energy (%) | 5.64 | | | 15 |
| sample_endpoint_error (LSB), signoff/tousar_sample.toml | 0.326 | 0.448 | 0.196 | 1 |
| driver_settling (LSB of one side), signoff/tousar_driver.toml | 2.0e-12 | 8.6e-5 | 8.6e-5 | 0.1 |
| array_dnl (LSB), signoff/tousar_cdac.toml | 0.076 | 0.063 | 0.092 | 0.6 |

Codes of the convert bench: 71 181 292 402 512 622 733 843 953 at tt, 75 184 294 403 512 621 731 840 949 at ss_cold and 67 178 289 401 512 624 735 847 957 at ff_hot. The model's bends from the endpoint line were 0.653 (held fit) and 0.183 LSB (balanced fit) at tt, 0.796 and 0.522 at ss_cold and 0.189 and 0.769 at ff_hot. The testmode transition at T(768) at ss_cold moved from 0.031 to 0.344 LSB with the drawn blocks (T(513) 0.094 LSB); the row holds, and the cause has not been looked into. ngspice's own count of transient time: convert 304 to 372 s a corner with its balance run 40 to 45 s, testmode 606 to 649 s and power 608 s. signoff gave the rows of signoff/tousar.toml 682 s and its faults 203 s of wall time.

### Shared harness of the model's block runs

After the gain, balance and sampling runs were given one frame harness (benches/model_frame.sp and benches/model_decisions.sp) on commit 04ecf25, `signoff sim signoff/tousar.toml model --corner tt` read SNDR 59.892 dB, sampled charge noise 0.0398 mV and 108.31 fF beyond the array a side, and `signoff sim signoff/tousar.toml convert --corner tt` read model_agreement 0.236212 LSB and dc_endpoint_error 0.295274 LSB, the same as the CI run of 26b4a41.

Two .ci/run attempts on clean clones of commit ef7a051 in folders made by mktemp (/tmp/tmp.92GV5nsjmp and /tmp/tmp.oW89TJxuEl) were stopped by hand. The convert bench's ngspice waited on a futex with a few seconds of CPU at one corner, and at tt in the second attempt it found no conversions. Its log read "/tmp/tmp.ow89tjxuel/build/logic/tousar_sar_cosim.vvp: Unable to open input file": ngspice lowercases the path in sim_args, so the co-simulated logic never loaded. The CI run of 26b4a41 had been made in /tmp/ci_clone, which has no capitals, and signoff's own decks (testmode, power) link the model file beside the deck themselves. The model's runner now does the same (failure log).

### Nine other inputs, every block drawn

`make convert-between` on commit 26b4a41, with the extracted array, gate, drivers and comparator, three corners at a time and nothing else running:

| corner | codes | agreement, balanced fit (LSB) | agreement, held-voltage fit (LSB) | endpoint-fit error (LSB) | CPU (s) |
|---|---|---|---|---|---|
| tt | 126 237 347 457 567 677 788 898 1008 | 0.246 | 0.847 | 0.377 | 398 |
| ss_cold | 129 239 349 458 567 676 785 895 1005 | 0.312 | 0.793 | 0.350 | 416 |
| ff_hot | 122 233 345 456 568 680 791 902 1013 | 0.295 | 0.708 | 0.784 | 408 |

The held-voltage column was computed afterwards from the same records by the scratch script described below.

### The redrawn comparator in the converter

The comparator's wiring was redrawn with mirror nets split at the axis, OA, OB, OUTP and OUTN crossing once on metal 4 straps, and VDD shields between the latch outputs and DP, DN and CLKC (the failure log). `signoff run signoff/tousar_comparator.toml -j 2` ended SIGNOFF PASS with a worst offset of 8.33 mV over 30 seeds at tt (sample sigma 2.74 mV) and noise of 0.239, 0.382 and 0.289 mV rms, in 154 s of CPU, with Magic's extraction and the match 1.4 s and DRC with LVS 5.7 s. With no mismatch comparator_offset read 0.042, 0.073 and −0.167 mV at tt, ss_cold and ff_hot, and a copy of the deck with 0.2 ns clock edges 0.067, 0.073 and 0.011 mV. benches/comparator_memory.sp (`signoff sim benches/characterise.toml comparator_memory`) read thresholds after a high and after a low decision 0.030, 0.002 and 0.154 mV apart at tt, ss_cold and ff_hot (15 s of CPU each); the schematic's own is 0.178 mV at ff_hot.

With the comparator's layout listed in signoff/tousar.toml (commit 26b4a41), `signoff sim` of convert and model at each corner, six runs at a time:

| corner | model_agreement (LSB) | dc_endpoint_error (LSB) | convert CPU (s) | SNDR (dB) | model threshold (mV) | decision noise, estimate (mV rms) | model CPU (s) |
|---|---|---|---|---|---|---|---|
| tt | 0.236 | 0.295 | 427 | 59.89 | 0.042 | 0.267 | 87 |
| ss_cold | 0.152 | 0.448 | 477 | 58.37 | 0.073 | 0.397 | 88 |
| ff_hot | 0.223 | 0.593 | 461 | 60.30 | −0.167 | 0.320 | 89 |

### The converter on the drawn array, gate and driver

`signoff run signoff/tousar.toml` on commit 4714a2d, in the working tree while other runs shared the machine (load about 12 on 8 cores), ended SIGNOFF PASS with 17 of 17 rows and 6 of 6 planted faults caught. The array, the sampling gate and the drivers were extracted and the comparator was its schematic. The rows took 1,266 s of wall time and the faults 246 s, and the whole call 25 minutes 12 seconds and 7,333 s of CPU (7,268 s user and 65 s system). The contention inflated the CPU, so the timed CI run below is the budget's figure.

| row | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| function (good codes) | 9 | 9 | 9 | 9 |
| dc_endpoint_error (LSB) | 0.325 | 0.455 | 0.590 | 1 |
| model_agreement (LSB) | 0.251 | 0.345 | 0.298 | 0.5 |
| testmode_transitions (LSB) | 0.031 | 0.031 | 0.031 | 0.5 |
| comparator_noise, estimate (mV rms) | 0.244 | 0.402 | 0.284 | 0.8 |
| comparator_offset, worst of 30 seeds (mV) | 7.47 (sample 18) | | | 10 |
| sndr (dB) | 59.79 | 58.30 | 60.31 | 56 (stretch 59) |
| dnl, worst of 200 draws (LSB) | 0.150 | 0.138 | 0.165 | 0.6 |
| total_power (uW) | 6.254 (logic 4.015) | | | 10 (stretch 6) |
| vref_energy (%) | 5.53 | | | 15 |

ngspice's own count of transient time in that run: convert 646 to 699 s a corner with its balance run 108 to 114 s and gain run 30 to 32 s, testmode 1,203 to 1,235 s, power 988 s, and the model's gain and sampling runs 34 to 74 s each. The model bench's noise split read sampled charge noise of 0.040, 0.032 and 0.049 mV rms and array bounce of 0.123, 0.110 and 0.140 mV rms at tt, ss_cold and ff_hot.

### Nine other inputs

`make convert-between` (benches/characterise.toml, bench convert_between) on commit 4714a2d converted codes 141, 247, 353, 459, 565, 671, 777, 883 and 989 at each corner with the same netlists as above, and compared the model's prediction with them.

| corner | codes | agreement, balanced fit (LSB) | agreement, held-voltage fit (LSB) | endpoint-fit error (LSB) | CPU (s) |
|---|---|---|---|---|---|
| tt | 126 237 347 457 567 677 788 898 1008 | 0.194 | 0.783 | 0.349 | 693 |
| ss_cold | 130 239 349 458 567 676 785 895 1004 | 0.253 | 0.746 | 0.349 | 680 |
| ff_hot | 123 234 345 456 568 680 791 902 1013 | 0.250 | 0.840 | 0.816 | 637 |

The held-voltage column was computed afterwards from the same runs' records by a scratch script that fitted the model's DC transfer to the gain run's six held values, as the model did before the balance run. It is worse than the 0.27 LSB that the design review saw because the drawn gate's input coupling (failure log) now bends the held voltages too. The endpoint-fit error at ff_hot over these inputs, 0.816 LSB, is larger than over the nine (0.590 LSB); no row judges it.

### Drawn blocks, their own configurations

Each block's configuration runs DRC in Magic and KLayout, LVS in netgen, Magic's extraction and the block's own rows on the extraction. The runs shared the 8-core machine with other simulations, so wall times vary, and the CPU figures are those of the runs named.

| configuration | verdict | figures (tt, ss_cold, ff_hot) | area | CPU |
|---|---|---|---|---|
| signoff/tousar_driver.toml | SIGNOFF PASS | driver_settling 2.0e-12, 8.6e-5, 8.6e-5 LSB (limit 0.1) | 11.4 × 14.3 um | 88 s in all, 22.8 to 26.5 s of transient a corner; Magic's extraction 0.35 s and DRC 1.1 s |
| signoff/tousar_sample.toml | SIGNOFF PASS | sample_endpoint_error 0.326, 0.448, 0.196 LSB (limit 1) | 21.0 × 24.8 um | about 15 s in all, 2.0 to 2.8 s of ngspice a corner; Magic's extraction 0.3 s and DRC 1.6 s |
| signoff/tousar_comparator.toml | SIGNOFF PASS | comparator_offset 6.667 mV worst of 30 seeds at tt (limit 10), comparator_noise 0.230, 0.370, 0.281 mV rms (limit 0.8) | 16.5 × 36.4 um | 150 s in all, 5.7 s a seed and 10.3 s a noise corner; extraction with the match 1.6 s, DRC with LVS 6.0 s |

The driver's settling bench reads its error in units of group 8's one-sided step over 256, half the converter's LSB, so its figures are twice what they would be in the converter's LSB. Its floor of 8.6e-5 LSB is the simulator's, the same at 50 ns and with reltol 1e-4. The comparator's configuration also runs its planted layout fault (one B finger of the input pair drawn onto DP), which LVS catches.

With the comparator's extraction in the converter, scratch convert runs at tt and ff_hot read model_agreement 0.393 and 0.616 LSB with the gate as a schematic, and 0.502 and 0.679 LSB with the gate drawn too. Recomputing the model's prediction of those runs with the converter's own threshold estimate in place of the threshold run's gave 0.131 and 0.196 LSB, so the model's threshold is what misses. The comparator's threshold with no mismatch reads 0.64 mV at tt and 1.16 mV at ff_hot with 1 ns clock edges and 0.54 and 0.67 mV with 0.2 ns edges (`signoff sim signoff/tousar.toml comparator_offset --corner CORNER --samples 0`, deck edited in a copy), and floating the inputs during each evaluation moved it by under 0.08 mV. The converter's configuration therefore keeps the comparator's schematic for now (pending).

### Model's noise split and DC transfer, schematic blocks

These runs are `signoff sim signoff/tousar.toml BENCH --corner CORNER` on commit a2b0fdf and the two after it, with the extracted array and the sampling gate, drivers and comparator still as schematics with estimated wire loads, before the blocks were drawn.

The model bench at tt split the kT/C run's figure as the design note on the model describes: the top plates' noise with the gate on read 0.134 mV rms as before, the bounce with the gate off 0.131 mV, and each top plate's held capacitance 5,209 fF, which gives 39.9 uV of sampled charge noise. With the bounce added to the comparator's 0.218 mV at each decision (0.255 mV together) the SNDR at tt read 59.71 dB against 59.74 dB before (72 s of CPU).

The convert bench with the DC transfer fitted to the balance run, against the held-voltage fit of the CI run of commit baf5fbb:

| corner | agreement, balanced fit (LSB) | agreement, held fit (LSB) | held fit's bend (LSB) | balanced fit's bend (LSB) | endpoint-fit error (LSB) | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 0.134 | 0.286 | 0.730 | 0.101 | 0.231 | 481 |
| ss_cold | 0.109 | 0.143 | 0.811 | 0.465 | 0.417 | 584 |
| ff_hot | 0.276 | 0.416 | 0.214 | 0.590 | 0.440 | 531 |

A bend is the fit's distance from its endpoint line at a quarter and three quarters of full scale. The codes were those of the CI run at every corner. The balance run took 38 s of the CPU at tt. The worst difference at ff_hot is now at the input of code 406 (model −5.04 LSB, transistors −5.31 LSB).

## Third round: the error and energy model

The model (the design note on the error and energy model) runs as the model bench and inside the convert bench, on the extracted array with the other blocks as schematics. The timed CI run comes first. It includes the clock-gated logic (Logic power, below) and the flow (Flow, below). The bench runs after it are `signoff sim signoff/tousar.toml BENCH --corner CORNER` on the model branch at commit f9d0cdf, before the clock gating, three or four runs at a time on the 8-core machine.

### CI, timed

.ci/run on a clean clone of commit baf5fbb with an empty HOME, under the shell's `time`: 238 tests passed, `signoff run` ended SIGNOFF PASS on signoff/tousar.toml (17 of 17 rows, 6 of 6 planted faults caught) and SIGNOFF OPEN on signoff/tousar_cdac.toml (array_dnl, on the pending list). It took 18 minutes 43 seconds and 5,409 s of CPU (5,344 s user and 65 s system) against the budget of 10,000 s, with nothing else of ours running on the 8-core machine.

| row | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| function (good codes) | 9 | 9 | 9 | 9 |
| dc_endpoint_error (LSB) | 0.231 | 0.417 | 0.440 | 1 |
| model_agreement (LSB) | 0.286 | 0.143 | 0.416 | 0.5 |
| testmode_transitions (LSB) | 0.031 | 0.031 | 0.031 | 0.5 |
| comparator_noise, estimate (mV rms) | 0.218 | 0.376 | 0.239 | 0.8 |
| comparator_offset, worst of 30 seeds (mV) | 7.15 (sample 18) | | | 10 |
| sndr (dB) | 59.74 | 58.31 | 60.13 | 56 (stretch 59) |
| dnl, worst of 200 draws (LSB) | 0.150 | 0.138 | 0.165 | 0.6 |
| total_power (uW) | 6.065 | | | 10 (stretch 6) |
| vref_energy (%) | 4.88 | | | 15 |
| power_function (good codes) | 5 | | | 5 |
| logic_bench, logic_reset | 0, 0 | | | 0 |
| flow_violations, flow_setup_slack (ns), flow_hold_slack (ns) | 0, 55.57, 0.125 | | | 0, ≥ 0, ≥ 0 |

Codes of the convert bench: 72 182 292 402 512 622 732 842 952 at tt, 75 185 294 403 512 621 730 839 949 at ss_cold and 68 179 290 401 512 623 734 845 956 at ff_hot. The testmode levels, normal and test mode, were T(513) 2.156 and 2.227 mV at tt, 2.178 and 2.250 mV at ss_cold and 1.760 and 1.832 mV at ff_hot. The planted faults caught were comparator_pair_well (comparator_offset), comparator_narrow_pair (sndr), logic_forced_bit (logic_bench), logic_unreset_register (logic_reset), model_swapped_weight and model_vcm_sign (their model tests), and cdac_unit_on_wrong_group (lvs, in the array's configuration). signoff gave the rows 890 s and the faults 214 s of wall time. The transient analysis of the convert bench took 408 to 412 s a corner and that of the testmode bench 729 to 857 s (ngspice's own count). The stretch rows are missed, SNDR at ss_cold by 0.69 dB and power by 0.065 uW.

After the model's array reader was built on the project's netlist reader, and the power and convert benches were given the model's figure reader and resolver, .ci/run was repeated on a clean clone of commit cfa4dc6 with an empty HOME. Every row printed the same figure as on baf5fbb, signoff/tousar.toml again ended SIGNOFF PASS with the 6 faults caught, and signoff/tousar_cdac.toml SIGNOFF OPEN on array_dnl. It took 17 minutes 44 seconds and 5,009 s of CPU (4,946 s user and 63 s system).

### Model bench

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| SNDR (dB) | 59.74 | 58.31 | 60.13 | 56 (stretch 59) |
| DNL, worst of 200 draws (LSB) | 0.150 | 0.138 | 0.165 | 0.6 |
| DNL, median of the draws (LSB) | 0.077 | 0.066 | 0.092 | |
| DNL without mismatch (LSB) | 0.076 | 0.063 | 0.092 | |
| clip margin (mV) | 65.3 | 65.5 | 65.0 | |
| full scale (mV) | 1167.1 | 1171.3 | 1162.6 | |
| comparator threshold, threshold run (mV) | 0.011 | 0.001 | −0.071 | |
| comparator noise, estimate (mV rms) | 0.218 | 0.376 | 0.239 | |
| kT/C noise, estimate (mV rms) | 0.134 | 0.120 | 0.142 | |
| sampling fit residual (mV rms) | 0.171 | 0.200 | 0.370 | |
| capacitance beyond the array a side (fF) | 99.6 | 105.7 | 91.2 | |
| unit capacitance (fF) | 9.245 | 11.239 | 7.517 | |
| unit sigma (%) | 0.219 | 0.219 | 0.219 | |
| codes clipped in the record | 0 | 0 | 0 | |
| CPU (s) | 63 | 65 | 64 | 180 (plan) |

The record uses the first of the 200 mismatch draws (seed 1). The gain run takes about 35 s of the CPU and the sampling run about 26 s. The curves in the datasheet come from the tt run through `python3 -m model.plots` (the Makefile's plots target runs both benches and the script).

### Convert bench with the model's prediction

| corner | codes | endpoint-fit error (LSB) | code_error_delta_lsb | model unit step / transistors' (mV) | model threshold / convert's (mV) | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 72 182 292 402 512 622 732 842 952 | 0.240 | 0.283 | 2.294 / 2.299 | 0.011 / 0.027 | 453 |
| ss_cold | 76 185 294 403 512 621 730 839 949 | 0.411 | 0.293 | 2.300 / 2.299 | 0.001 / −0.341 | 415 |
| ff_hot | 68 179 290 401 512 623 734 845 956 | 0.438 | 0.413 | 2.288 / 2.298 | −0.071 / 0.043 | 422 |

The codes are those of the CI run of commit 09fb081 at every corner. Code errors on transistors at tt run from −15.85 to +15.87 LSB and the model's from −15.97 to +16.04, so the gain error of about 17 codes at the outer inputs is predicted and the row compares what is left. The worst difference at ff_hot, 0.41 LSB, sits at the input of code 300, where the model's error is −9.98 LSB and the transistors' −10.39.

### Comparator offset after the wider window

The threshold run searches ±128 mV in 17 decisions, where it searched ±64 mV in 16, so that the planted narrow-pair fault reads its true threshold. `signoff sim signoff/tousar.toml comparator_offset --corner tt` gave the same figures as before: worst 7.15 mV at sample 18, sigma 3.21 mV, 118 s of CPU for the 30 seeds.

### Planted fault on the model's figure

With tests/faults/comparator_narrow_pair.patch applied to a copy of the tree, the model bench at tt read a threshold of −88.6 mV, a clip margin of −22.8 mV, 329 clipped codes and an SNDR of 42.0 dB, which the sndr row fails (64 s of CPU).

## Second round: co-simulated logic and the extracted array

From commit b374aac on, the capacitor array is Magic's extraction of the drawn layout in every bench that lists it (signoff/tousar.toml, benches/characterise.toml and benches/crossings.toml), and the sampling gate, drivers and comparator are still schematics with junction areas and estimated wire loads. convert and testmode run the synthesised logic in Icarus through d_cosim, with the kit cells at every boundary to an analog block as extracted transistors (the design note on co-simulation). The power bench keeps every logic cell as transistors. The transient benches use gear, trtol = 1 and KLU with bypass.

### Converter, nine DC inputs

`signoff sim signoff/tousar.toml convert --corner CORNER` on commit 31f506c, extracted array, co-simulated logic. Resolved codes take off the comparator's threshold, estimated from every decision of the run.

| corner | codes | good codes | endpoint-fit error (LSB) | threshold (mV) and its bounds | CPU (s) |
|---|---|---|---|---|---|
| tt | 72 182 292 402 512 622 732 842 952 | 9 | 0.241 | 0.032, between −0.507 and 0.570 | 498 |
| ss_cold | 76 185 294 403 512 621 730 839 948 | 9 | 0.386 | 0.029, bounds crossed (0.159 and −0.101), 2 decisions disagree | 562 |
| ff_hot | 68 179 290 401 512 623 734 845 956 | 9 | 0.446 | 0.031, between −0.174 and 0.236 | 540 |

Resolved codes at tt: 72.15, 182.03, 292.23, 402.26, 512.03, 621.74, 731.80, 841.96, 951.87. At ss_cold: 75.50, 184.78, 294.14, 403.16, 512.02, 620.84, 729.87, 839.23, 948.50. At ff_hot: 68.06, 178.67, 289.59, 400.71, 512.04, 623.27, 734.41, 845.33, 955.96. The codes sit about 15% closer to mid-scale than the first cut's, because the extracted array's bottom-plate coupling replaces the estimated loads and its top-plate wiring is smaller. At ss_cold two decisions lie on the wrong side of any single threshold by up to 0.26 mV, so the threshold is the midpoint of crossed bounds there.

### Test mode outside CI

`make testmode-null` (benches/characterise.toml testmode_null, commit cc68ea0, extracted array, co-simulated logic) locates T(512), the null check, T(256) and T(513) in both modes with the search of the testmode bench, and then runs one test frame of code 513 at 0.6 V below its test-mode level. That deck still read DEC with a comparison on a let line, which the failure log explains. Here the bridge drives DEC to exactly 0 V or VDD, so every decision read right, and the bench now compares inside if.

| corner | T(512) normal / test (mV) | T(256) normal / test (mV) | T(513) normal / test (mV) | worst difference (LSB) | CPU (s) |
|---|---|---|---|---|---|
| tt | −0.016 / 0.056 | −578.40 / −578.47 | 2.121 / 2.193 | 0.031 | 2003 |
| ss_cold | 0.134 / −0.081 | −583.44 / −583.80 | 2.447 / 2.375 | 0.156 (T(256)) | 1990 |
| ff_hot | −0.041 / −0.113 | −571.83 / −571.90 | 1.785 / 1.857 | 0.031 | 1899 |

T(512) forces nothing, so its difference is the bench's own, and it is 0.031 to 0.094 LSB. No window moved.

The frame 0.6 V below T(513) forces D9 and takes TOPP down and TOPN up. The extremes over the whole frame, switching and comparator kicks included:

| corner | TOPP lowest (V) | TOPP highest (V) | TOPN lowest (V) | TOPN highest (V) |
|---|---|---|---|---|
| tt | −0.030 | 0.865 | 0.555 | 1.215 |
| ss_cold | −0.017 | 0.937 | 0.570 | 1.210 |
| ff_hot | −0.049 | 0.893 | 0.555 | 1.220 |

Both plates stay within 50 mV of the range 0 to 1.2 V, TOPP dipping at most 49 mV below VSS, which is far from forward-biasing a junction on the plate.

### CI, timed

.ci/run on a clean clone of commit 09fb081 with an empty HOME, under the shell's `time`: 157 tests passed, `signoff run` ended SIGNOFF OPEN on both configurations (everything that failed is on the pending list), and the three planted faults were caught (comparator_pair_well by comparator_offset, logic_forced_bit by logic_bench, cdac_unit_on_wrong_group by lvs). It took 32 minutes and 7,645 s of CPU (7,590 s user and 55 s system) against the budget of 10,000 s. Five other simulations of ours shared the 8-core machine during that run, so the wall time is longer than on a quiet machine, and the CPU of each run somewhat higher.

| row | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| function (good codes) | 9 | 9 | 9 | 9 |
| dc_endpoint_error (LSB) | 0.240 | 0.411 | 0.438 | 1 |
| testmode_transitions (LSB) | 0.031 | 0.094 | 0.031 | 0.5 |
| comparator_noise, estimate (mV rms) | 0.218 | 0.376 | 0.239 | 0.8 |
| comparator_offset, worst of 30 seeds (mV) | 7.15 (sample 18) | | | 10 |
| total_power (uW) | 6.672 | | | 10 |
| vref_energy (%) | 4.83 | | | 15 |
| power_function (good codes) | 5 | | | 5 |
| logic_bench, logic_reset | 0, 0 | | | 0 |

Codes of the convert bench: 72 182 292 402 512 622 732 842 952 at tt, 76 185 294 403 512 621 730 839 949 at ss_cold and 68 179 290 401 512 623 734 845 956 at ff_hot. The testmode levels, normal and test mode, were T(513) 2.157 and 2.085 mV, T(768) 578.489 and 578.417 mV at tt, T(513) 2.305 and 2.233 mV, T(768) 583.301 and 583.517 mV at ss_cold, and T(513) 1.934 and 1.863 mV, T(768) 571.915 and 571.843 mV at ff_hot, in 18 frames a corner.

### Array

`signoff run signoff/tousar_cdac.toml` on the drawn array (commit b374aac): no DRC error in Magic or KLayout, LVS matches 1024 devices and 22 ports, and the planted layout fault is caught by lvs. Magic's capacitance extraction of the 1,224 MIM units (ring dummies included) took 0.87 s of CPU, Magic's DRC 1.7 s and KLayout's 2.2 s, and the whole run, fault included, 12 s. Each configuration that lists the layout (signoff/tousar.toml, signoff/tousar_cdac.toml) extracts it once. cdac_weights takes 3 to 4 s a corner in all and prints dnl_worst_lsb = 0.076, 0.063 and 0.092 LSB at tt, ss_cold and ff_hot, and Cp = 43.1 fF a side (the layout note has every weight and Cb).

### Co-simulation against the whole logic as transistors

Before the array was drawn, the co-simulated convert bench was compared with the first cut's runs on the same schematic netlists (commit 637a70a, whole logic as transistors, sparse solver). These runs used an earlier cut of the co-simulation, whose Icarus output delay was the flip-flops' clock-to-output delay.

| corner | codes, co-simulated | first cut | resolved codes | CPU (s), co-simulated | first cut |
|---|---|---|---|---|---|
| tt | 71 181 291 402 512 622 733 843 953 | the same | within 0.02 LSB | 569 | 3229 |
| ss_cold | 75 184 294 403 512 621 730 840 949 | 950 for the last | not recorded for the first cut | 579 | 3761 |
| ff_hot | 66 177 288 400 512 624 736 847 958 | 289 for the third | not recorded for the first cut | 539 | 3051 |

At ss_cold and ff_hot one integer code differs by one, at a decision inside the comparator's threshold band (a residue of +0.2 mV before D1 at ss_cold and −0.07 mV before D0 at ff_hot). The whole logic as transistors with KLU and bypass flips a different code at ss_cold (292 for 294), so decisions in that band follow sub-millivolt differences between runs. Where both runs decide alike, the resolved codes agree within 0.03 LSB at ff_hot and within 0.02 LSB at ss_cold except the last code (0.09 LSB). The whole-logic runs with KLU took 1804 s at ss_cold and 1514 s at ff_hot.

With the extracted array, the first co-simulated run at ff_hot lost group moves in two frames (384 for 406), because d_cosim lost output changes (the failure log). Since then Icarus answers within 1 ps and each output's cell delay sits in an XSPICE buffer, and the figures above come from that netlist.

### Power

`signoff sim signoff/tousar.toml power --corner tt` on commit 00d32c4, extracted array, every logic cell as transistors, KLU with bypass. One conversion to settle and four on the centres of bins of 256 codes, where the first cut converted eight on bins of 128 codes. Four bins put the mean VREF energy of an ideal binary array 1.57% above the mean over every code, and eight put it 0.39% above, so the VREF row's reference stays the closed form over every code.

| figure | tt | first cut (schematic array, eight conversions) | limit |
|---|---|---|---|
| total power (uW) | 6.672 | 6.640 | 10 (stretch 6, missed) |
| VDD, analog (uW) | 1.556 | 1.566 | |
| logic supply (uW) | 4.538 | 4.568 | 5.5 (plan's budget) |
| VREF (uW) | 0.589 | 0.518 | |
| VCM (uW) | −0.012 | −0.012 | |
| VREF energy a conversion, measured (pJ) | 2.946 | 2.590 | |
| VREF energy a conversion, closed form (pJ) | 3.096 | 2.740 | |
| VREF energy, error of the closed form (%) | 4.83 | 5.47 | 15 |
| codes | 14 114 379 645 910 | | |
| CPU (s) | 928 | 3379 | 900 (plan) |

With the schematic array and all nine conversions, KLU with bypass gave 6.632 uW (−0.12% against the first cut), a closed-form error of 5.34% and 1593 s of CPU. VREF rises on the extracted array because its bottom plates couple to their neighbours (the layout note).

### Logic power

Each of the nine groups of the SAR register now sits behind a clock gate of its own (sky130_fd_sc_hd__dlclkp_1). The gate opens only at the group's decision and at the clear after it, so the group's UP and DN flip-flops see two clock edges a frame instead of twelve. Synthesis now gives 12 clock gates instead of 3, and 162 cells instead of 173.

The runs after the change were made on branch logicpower, with the change in the work tree on top of commit eb271dc, extracted array, two at once beside other simulations on the machine. The commit that brings the change differs from that tree only in comments of the RTL, and synthesises to the same netlist. The figures before the change are those of the power section above (commit 00d32c4, and 6.672 uW again in the timed CI run of commit 09fb081) and of the converter section (commit 31f506c).

`signoff sim signoff/tousar.toml power --corner tt`, every logic cell as transistors:

| figure | before | after | limit |
|---|---|---|---|
| total power (uW) | 6.672 | 6.065 | 10 (stretch 6, missed) |
| logic supply (uW) | 4.538 (68.0%) | 3.928 (64.8%) | 5.5 (plan's budget) |
| VDD, analog (uW) | 1.556 | 1.560 | |
| VREF (uW) | 0.589 | 0.589 | |
| VCM (uW) | −0.012 | −0.012 | |
| VREF energy, error of the closed form (%) | 4.83 | 4.88 | 15 |
| codes | 14 114 379 645 910 | 14 114 379 645 910 | |
| CPU (s) | 928 | 717 | 900 (plan) |

The logic takes 0.61 uW less and the analog supplies are unchanged, so the total now misses the 6 uW stretch goal by 0.065 uW.

`signoff sim signoff/tousar.toml convert --corner tt`, co-simulated logic:

| figure | before | after |
|---|---|---|
| codes | 72 182 292 402 512 622 732 842 952 | 72 182 292 402 512 622 732 842 952 |
| endpoint-fit error (LSB) | 0.241 | 0.231 |
| threshold (mV) and its bounds | 0.032, between −0.507 and 0.570 | 0.029, between −0.535 and 0.593 |
| CPU (s) | 498 | 410 |

The resolved codes after the change are 72.13, 182.04, 292.22, 402.25, 512.03, 621.75, 731.80, 841.95 and 951.88, each within 0.02 LSB of the run before. Both benches took less CPU. The clocked flip-flops are most of a transient's matrix load, and those of UP and DN now switch on two edges a frame, but the machine's load also differed between the runs, so the saving is not measured on its own.

The clock-gated logic was then run at the other corners on commit c0ed3d3, with the convert bench as a command bench that adds the model's prediction (extracted array, co-simulated logic):

| bench, corner | codes or levels | figure | CPU (s) |
|---|---|---|---|
| convert, ss_cold | 75 185 294 403 512 621 730 839 949 | endpoint-fit error 0.417 LSB, model against transistors 0.143 LSB | 449 |
| convert, ff_hot | 68 179 290 401 512 623 734 845 956 | endpoint-fit error 0.440 LSB, model against transistors 0.416 LSB | 480 |
| testmode, ss_cold | T(513) 2.178 / 2.250 mV, T(768) 583.46 / 583.53 mV, normal / test | 0.031 LSB | 767 |

At ss_cold the first code is 75 where it was 76, with resolved codes 75.45 against 75.61, and the threshold's bounds no longer cross. The other codes are those of the runs before the change.

`signoff sim signoff/tousar.toml logic` gives 0 mismatches and 0 unknown outputs after reset, on the RTL and on the synthesised netlist (7,497 checks each, 3.8 s of CPU). On patched copies of the same tree, the planted unreset UP and DN flip-flops leave 28 outputs unknown (logic_reset missed, 1.3 s of CPU), and the planted forced bit gives 1,460 mismatches (logic_bench missed, 1.3 s of CPU).

OpenSTA on the synthesised netlist, with clocks propagated through the gates, CLK edges of 1 ns and of 0.1 ns and the wire load of the SPICE netlist, finds no path from the cycle counter to UP or DN. Hold is met at the tt, ss_n40C_1v60 and ff_100C_1v95 Liberty corners. The least slack is 0.31 ns, into the code register at ff, against 0.39 ns into UP and DN and 0.56 ns into DOUT and DEC. The gated clocks of UP and DN lag CLK by 0.11 ns at ff to 0.60 ns at ss with a 1 ns edge. This check was run with a script outside the project.

### Test mode

`signoff sim signoff/tousar.toml testmode --corner CORNER` on commit 31f506c, extracted array, co-simulated logic. The bench converts from reset at the nominal level of T(513), predicts each transition from one frame's residue, and bisects a window of 1 LSB around it to 1/16 LSB with normal conversions. It then scans the code in and bisects a window of 1 LSB around the normal level with single test-mode decisions (DEC). A level that lies outside its window moves the window by 1 LSB, up to four times, so a difference above 0.5 LSB is located, not bounded. No window moved in these runs, and each run took 18 frames.

| corner | T(513) normal (mV) | test mode (mV) | T(768) normal (mV) | test mode (mV) | 1 LSB (mV) | difference, worst (LSB) | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt | 2.150 | 2.221 | 578.52 | 578.45 | 2.300 | 0.031 | 974 |
| ss_cold | 2.287 | 2.072 | 583.44 | 583.80 | 2.303 | 0.156 | 1033 |
| ff_hot | 1.832 | 1.903 | 571.85 | 571.92 | 2.295 | 0.031 | 980 |

Both levels are midpoints of 1/16 LSB brackets, so 1/32 LSB is the smallest difference the bench can print. The row is met at every corner.

### Flow

`signoff sim signoff/tousar.toml flow --corner tt` on commit 23d2d23, from an empty build/flow. The bench runs the kit's OpenROAD flow on the synthesised logic and times the routed block in one session a corner (the design note on the logic's layout). The corner of the bench has no bearing on it.

| figure | slow | fast | printed | limit |
|---|---|---|---|---|
| route_violations | | | 0 | 0 |
| setup slack (ns) | 55.570 | 57.187 | 55.570 | 0 |
| hold slack (ns) | 0.472 | 0.125 | 0.125 | 0 |
| CLKC gate check (ns) | 0.850 | 0.232 | | |

The run took 125 s of CPU (114.2 s user and 10.9 s system) and 123 s of wall time on one thread, against a budget of 10 minutes. Both reports count no driver without its parasitics and hold no warning. The routed netlist kept all 162 synthesised cells and added 9 clock buffers, 4 hold buffers, 2 placement buffers and a clkbuf_4 behind CMP. `make flow-bench` on the same tree, also from an empty build/flow, printed the same figures in 132 s of CPU (120.0 s user and 12.4 s system).

Earlier runs of the same bench, all with `make flow-bench` or `signoff sim` from an empty build/flow:

| state | route_violations | setup slack (ns) | hold slack (ns) | CPU (s) |
|---|---|---|---|---|
| stock clock tree, ports buffered, before the CLKC gate check (before commit 80d021e) | 0 | 52.779 | 0.131 | 192 |
| the same with the CLKC gate check, which read −0.257 ns at fast before the flow repaired it | 0 | 52.749 | 0.132 | 116 |
| small clock tree, max and min RC rules in the timing (commit 80d021e) | 0 | 54.331 | 0.173 | 106 |
| delay cells kept, ports not buffered (commit 88dc210) | 0 | 54.559 | 0.138 | 133 |
| the same flow, rerun from a copy of commit 88dc210 (run.sh alone) | 0 | 54.559 | 0.138 | 122 |
| clock-gated groups, a tree on each group clock (commit 80df95d, `make flow-bench`) | 0 | 55.494 | 0.188 | 160 |
| the same with the tree's buffers renamed, so that every net's parasitics are read | 0 | 55.494 | 0.188 | not measured |
| group clocks without a tree (commit 23d2d23) | 0 | 55.570 | 0.125 | 125 |

The first run reported positive slack on a layout whose CLKC could glitch at the sampling edge, because no check covered the OR gate (the failure log). The run of commit 80df95d printed its slacks from reports with 434 warnings each, where read_spef had not found the pins of the 27 buffers on the group clocks, and the bench passed them because it did not read the warnings (the failure log). With the buffers renamed the figures did not move, so the wire of those nets happened not to bind. The run with the renamed buffers alone was started by `make flow-power`, so its CPU was not measured. Other runs shared the machine, so the CPU figures carry some spread.

`make flow-power` on the build of commit 23d2d23 estimates 2.50 uW for the clock network and 5.49 uW for the routed logic in all, against 3.27 and 6.29 uW on commit 80df95d and 1.99 and 5.39 uW on the 3-gate logic. With each gated clock at its rate in a normal conversion it gives 4.59 uW in all, against 5.06 uW on the 3-gate logic. The design note on the logic's layout has the table and the reasons. Each estimate takes a few seconds.

## First cut: schematic netlists, whole logic as transistors

Every run of this section is on the schematic netlists with the estimated plate loads of the array, and on the synthesised logic as the kit's cells with their extracted capacitance, on the sparse solver.

### Converter, nine DC inputs (convert bench)

`signoff sim signoff/tousar.toml convert --corner CORNER` on commit 637a70a (10 um bottom-plate pull-up, comparator tail held at VSS in reset). Nine conversions in one transient of 45.63 us, one frame for each DC input on the centre of codes 88, 194, 300, 406, 512, 618, 724, 830 and 936 of the nominal transfer (Vid = (k − 511.5)·2.344 mV).

| corner | codes | good codes | endpoint-fit error (LSB) | integer-code figure (LSB) | 1 LSB (mV) | CPU (s) | wall (min) |
|---|---|---|---|---|---|---|---|
| tt | 71 181 291 402 512 622 733 843 953 | 9 | 0.188 | 0.5 | 2.271 | 3229 | 55 |
| ss_cold | 75 184 294 403 512 621 730 840 950 | 9 | 0.427 | 1.25 | 2.282 | 3761 | 63 |
| ff_hot | 66 177 289 400 512 624 736 847 958 | 9 | 0.509 | 1 | 2.258 | 3051 | 51 |

The resolved codes at tt are 70.67, 181.02, 291.48, 401.87, 512.02, 622.17, 732.56, 843.02 and 953.37. The integer-code figure is the same endpoint fit on the bare codes; the row is held to the resolved figure, as the plan defines it (design finding R4).

One conversion at tt takes about 360 s of CPU: 3229 s over the nine frames of the transient, with the start from reset shared among them.

#### Endpoint-fit error: the three attempts

| attempt | netlist | tt | ss_cold | ff_hot | what was found |
|---|---|---|---|---|---|
| 1 | 2 um pull-up, floating comparator tail | 1.75 | 2.24 | 1.88 | decisions of up to 6.5 mV went the wrong way: the comparator's kick turned differential through unequal bottom-plate switches |
| 2 | 10 um pull-up, floating tail | 2.07 | not run | 2.33 | every decision agreed with its residue; the first evaluation of each frame moved the sampled input by an input-dependent amount |
| 3 | 10 um pull-up, tail held at VSS in reset (commit 637a70a) | 0.188 | 0.427 | 0.509 | met at every corner |

The failure log has the cause and fix of attempts 1 and 2. Attempt 1 was on the netlist before commit c02b07f, with gear integration; attempt 2 on the netlist of commit c02b07f.

### Power (power bench)

`signoff sim signoff/tousar.toml power --corner tt` on commit 637a70a: eight conversions on the centres of eight bins of 128 codes, after one conversion to settle, at 200 kS/s. CPU 3379 s, wall 57 min.

| figure | tt | limit |
|---|---|---|
| total power (uW) | 6.640 | 10 (stretch 6, missed) |
| VDD, analog (uW) | 1.566 (23.6%) | |
| logic supply (uW) | 4.568 (68.8%) | 5.5 (plan's budget) |
| VREF (uW) | 0.518 (7.8%) | |
| VCM (uW) | −0.012 (−0.2%) | |
| VREF energy a conversion, measured (pJ) | 2.590 | |
| VREF energy a conversion, closed form (pJ) | 2.740 | |
| VREF energy, error of the closed form (%) | 5.47 | 15 |
| unit capacitance (fF) | 9.245 | |
| driver's share of a group's bottom plate (fF) | 40.6 | |

The stretch goal of 6 uW is missed by 0.64 uW; the logic takes more than two thirds. The VCM source takes back a little charge on average. The earlier run with the 2 um pull-up and the floating tail gave 6.083 uW and a closed-form error of 3.32%; the larger pull-up and the tail reset add 0.51 uW on VDD.

### Test mode (testmode bench)

`signoff sim benches/characterise.toml testmode --corner CORNER` (make testmode) was started at tt, ss_cold and ff_hot on commit 637a70a. The deck runs 526 clock edges (219 us) in one transient: for each of the transitions 512, 256, 768 and 513, five normal conversions to predict and bisect T(k), then a ten-bit scan load and five test-mode frames.

| corner | CPU at 70 min (s) | clock edges done then | CPU an edge (s) | whole corner (h of CPU) | state |
|---|---|---|---|---|---|
| tt | 4161 | about 150 | about 28 | about 4.1, extrapolated | stopped at 70 min |
| ss_cold | 4162 | about 150 | about 28 | about 4.1, extrapolated | stopped at 70 min |
| ff_hot | 4159 | about 160 | about 26 | 3.36 (12108 s), wall 3 h 23 min | finished, no figure |

The CPU a corner is past the bench's time-out of 240 minutes at tt and ss_cold, which had been set from an earlier estimate of 2.5 hours. Those two runs were stopped to leave the machine to CI and to the ff_hot run. The bench's time-out is now 330 minutes.

The ff_hot run finished inside the time-out and printed, for each transition, the level found by normal conversions and the level found by single test-mode decisions:

| k | normal (mV) | test mode (mV) | difference (LSB) |
|---|---|---|---|
| 512 | 0.068 | −1.060 | 0.50 |
| 256 | −569.055 | −570.357 | 0.58 |
| 768 | 569.057 | 568.221 | 0.37 |
| 513 | 1.858 | 1.159 | 0.31 |

Four of its eight bisections ended at the edge of their window (bracket_misses = 4), so the bench printed no transition_delta_lsb and the row has no figure; the differences above are therefore bounds set by the windows, not located transitions. Every test-mode level lies below its normal one. The cause has not been found: the next run should widen the test-mode window and print which bisections missed. The row stays on the pending list.

### Characterisation (benches/characterise.toml)

Run on commit 637a70a with make switch-resistance, hold-droop, comparator-decision and kickback; dac_settling was run again with the short fine-step run for the driver's charge, which the commit after 637a70a brings. The design notes on the comparator and on the sampling network give the figures.

| bench | corner | CPU (s) |
|---|---|---|
| switch_resistance | tt, ss_cold, ff_hot, ff_hot at 1.62 V | 72, 56, 49, 63 |
| hold_droop | tt, ss_cold, ff_hot, ff_hot at 1.62 V | 49, 50, 70, 62 |
| dac_settling | tt, ss_cold | 85, 103 |
| comparator_decision | tt, ss_cold, ff_hot | 8 in all |
| kickback | tt, ss_cold, ff_hot | 109, 138, 115 |

Kickback, threshold with every group at VCM and with every group switched:

| corner | at VCM (mV) | switched (mV) | shift (mV) | bracket misses |
|---|---|---|---|---|
| tt | 0.009 | 0.026 | 0.018 | 0 |
| ss_cold | 0.905 | 0.899 | −0.006 | 0 |
| ff_hot | 1.667 | 1.667 | 0.000 | 0 |

### Comparator rows

comparator_noise at the three corners, comparator_offset with 30 seeds at tt and the comparator_pair_well fault were run with `signoff sim` and `signoff run` on commit 637a70a. Their figures are in the comparator's design note. CI runs them again on every commit.

### CI

.ci/run on a clean clone runs the tests and `signoff run signoff/tousar.toml`, which among its checks simulates the convert bench at three corners and the power bench at tt. Those alone take 3,000 to 3,800 s of CPU each, so CI takes more than an hour on this machine, past its 30-minute aim.

The first CI run on a clean clone, of commit 7fd55b1, took 53 minutes and failed: `signoff run` could not judge the function and dc_endpoint_error rows at ss_cold and ff_hot, because it looked for a schematic of tousar_sar under analog/ and found none, so the convert bench ran at tt only. Every other row passed or was on the pending list, with the figures above (noise 0.218 to 0.376 mV, offset 7.15 mV at sample 18, power 6.64 uW, VREF closed form 5.47%, the logic bench with no mismatch) and both planted faults caught. The logic's cell now names the synthesised netlist as its schematic.

The second run, of commit 47f585a, took 60 minutes and ended in SIGNOFF OPEN with exit 0: function and dc_endpoint_error were met at all three corners (0.188 to 0.509 LSB), and the figures were the same as those of the runs above. The commit after it changes only the record of runs, the README, the design review table and the pending list's reason for the testmode row, and CI was run once more on it.
