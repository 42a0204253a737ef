# Comparator

tousar_comparator is a PMOS-input StrongARM followed by a NOR SR latch. It evaluates while CLKC is low and resets while CLKC is high. The latch holds each decision through the reset half, so the logic reads OUTP at the next rising edge of CLK. OUTP is high when INP > INN. There is no bias circuit.

| port | direction | function |
|---|---|---|
| INP, INN | in | DAC top plates, at VCM (0.6 V) throughout a conversion |
| CLKC | in | CLK or SAMPLE, from a kit OR gate; low evaluates, high resets |
| OUTP, OUTN | out | latched decision, each loaded by one flip-flop D pin |
| VDD, VSS | supply | |

## Operation

While CLKC is high, four long NMOS switches hold the integrating nodes DP and DN and the latch nodes OA and OB at VSS, the tail switch is off, and a fifth minimum NMOS holds the tail, with the input pair's n-well, at VSS. Every evaluation so starts from the same state, whatever the input and however long the comparator has rested. An earlier netlist let the tail float in reset, and the charge of its first evaluation moved the sampled input by up to 5.6 mV (the failure log has the case). When CLKC falls, the tail switch turns on, the pair charges DP and DN, and the side whose gate is lower charges faster. The reset switches are weak, so they give way to the pair current early in CLKC's fall. Once DP and DN pass the threshold of the cross-coupled PMOS (about 1 V), OA and OB rise, the cross-coupled LVT NMOS join in, and the two cross-coupled pairs regenerate. OB wins when INP > INN and sets the NOR latch, which drives OUTP high.

The main sizes are listed below. The netlist gives the reason for every device.

| device | size | why |
|---|---|---|
| tail switch | pfet_01v8 1 / 0.5 um | limits the pair current at tt and ff_hot, drops a few mV at ss_cold |
| input pair | pfet_01v8 18 / 0.62 um, nf = 2, n-well on the tail | 11.2 um² for a 2.5 mV pair sigma, W/L of 29 for speed at ss_cold |
| cross-coupled PMOS | pfet_01v8 2.8 / 0.7 um | 2 um², its threshold reaching the input at 0.13 of its value at tt and 0.28 at ff_hot |
| cross-coupled NMOS | nfet_01v8_lvt 2 / 0.5 um | starts regeneration earlier at ss_cold |
| reset switches | nfet_01v8 0.42 / 1.5 um | 7.4 mV threshold sigma (56 mV at 0.15 um), and a longer integration at ff_hot |
| tail reset | nfet_01v8 0.42 / 0.15 um | discharges about 0.2 pF of tail and n-well in reset |
| NOR latch | PMOS 0.84 / 0.15 um, NMOS 0.42 / 0.15 um | small load on OA and OB |

OA and OB drive the PMOS next to VDD in each NOR gate. Both terminals of that device sit at VDD in either state of the latch, so the load on OA and OB does not depend on the previous decision. The first netlist had them on the inner PMOS and took a 1 mV input the wrong way at tt. Put back into the final netlist for a trial, that order made the offset search of the 30 seeds end on binary fractions of its window (7.999 mV, 3.999 mV), the mark of a decision that follows the previous one.

The input pair is larger than the 7 um² of the plan. The kit's 5.86 mV·um is the sigma of one device's threshold (sky130_fd_pr__pfet_01v8's delvto term), so a pair of 7 um² devices has 3.1 mV of sigma before the latch adds its share. At 11.2 um² the pair gives 2.5 mV, and the whole comparator 2.6, 2.5 and 3.1 mV at tt, ss_cold and ff_hot (the offset section).

## Results

Every figure in this section is from the schematic as it was before the comparator was drawn, with the kit's sky130 models, junction areas on every device and estimated wire loads. The section on the layout gives the figures of the extraction, which every converter bench now simulates. The benches drive CLKC through 50 Ω with 1 ns edges, each input through 100 Ω onto a 4.7 pF top plate, and load each output with 5 fF (2 fF of D pin from the tt Liberty and 3 fF of wire). Runs were made with `signoff sim -j 2` on the configuration named.

| figure | tt | ss_cold | ff_hot | target | run |
|---|---|---|---|---|---|
| input-referred noise, estimate from .noise (mV rms) | 0.218 | 0.376 | 0.239 | ≤ 0.8 (plan 0.5) | signoff/tousar.toml comparator_noise |
| integration time T (ns) | 2.72 | 5.81 | 1.67 | | signoff/tousar.toml comparator_noise |
| offset, worst of 30 seeds (mV) | 7.15 | | | ≤ 10 | signoff/tousar.toml comparator_offset |
| offset, sample sigma of the 30 seeds (mV) | 3.21 | | | ≤ 3 (plan) | same run |
| offset with no mismatch (mV) | 0.011 | | | | comparator_offset --samples 0 |
| decision time for ±0.23 mV (ns) | 8.84 | 78.0 | 5.15 | ≤ 150 at ss_cold | benches/characterise.toml comparator_decision |
| energy a decision from VDD (pJ) | 0.493 | 0.383 | 0.684 | ≤ 0.5 (plan) | benches/characterise.toml comparator_decision |
| input capacitance while integrating (fF a side) | 52.9 | 39.2 | 59.0 | about 60 (1.3% of 4.7 pF) | signoff/tousar.toml comparator_noise |
| input capacitance in reset (fF a side) | 86.1 | 88.5 | 81.5 | | signoff/tousar.toml comparator_noise |

All of these are from the netlist with the tail held at VSS in reset. The noise, offset and input-capacitance runs were made on the project as committed with that change, before this page was written, and the decision runs on the same netlist afterwards; the record of runs lists them.

The offset sigma of the 30 seeds, 3.21 mV, is a sample of 30 and carries about 13% of statistical spread; it is over the plan's 3 mV, which is a design target and not a row of the specification. The estimate from the kit's coefficients is 2.6 mV. The worst seed (sample 18) is 7.15 mV against the 10 mV limit.

The comparator's figures at the crossings of the supply and temperature ranges are in the note on corner crossings.

The input capacitance in reset rose from about 37 to 86 fF a side when the tail reset was added, as the pair's gates now see a channel held at VSS. It is part of each top plate's load, and the scratch deck of that failure moved a sampled 1 V input by less than 0.03 mV through a first evaluation.

## Layout

layout/tousar_comparator.py draws the comparator with klayout.db on the kit's layers, 22.9 × 38.6 um (883.9 um²). It passes Magic's and KLayout's DRC and matches the schematic in netgen. The schematic no longer carries the estimated wire loads, and every bench simulates Magic's capacitance extraction in its place.

From the bottom, three rows of devices alternate with four channels of horizontal metal 2 tracks. The NMOS row holds the cross-coupled LVT pair, the reset switches, the tail reset and the latch's NMOS. Above it the PMOS row, in one n-well at VDD, holds the tail switch, the cross-coupled PMOS and the latch's PMOS. The input pair sits on top in an n-well of its own, tied to TAIL by an n-tap at each end. Each row is mirrored about the block's vertical axis, with the OA side on the left, and the tail switch and the tail reset sit on the axis. A device's diffusions drop on metal 1 to the channel below its row and its gates rise to the channel above, and vertical metal 3 links join the channels.

The input pair is drawn A B B A. Each device's two 9 um fingers sit one at each end (A, on INP) or together in the middle (B, on INN), so both centroids lie on the axis. Each A finger shares its source with a shorted dummy, whose gate, source and drain are all on TAIL, and every drain is an end diffusion of the same size, so DP and DN carry the same junction. LVS drops the dummies.

We found that the wiring, not the devices, decides the systematic offset, and that the integrating nodes are very sensitive to it. In one trial a wider space in the top channel changed DN's capacitance to VSS against DP's by 0.04 fF and moved the threshold at ff_hot by 0.35 mV. The wiring is therefore drawn so that each side is the mirror image of the other with the nets exchanged.

- Every mirror pair of nets shares one track height split at the axis, OA left and OB right. A net that has contacts on both sides, such as OB at the gates of the left cross-coupled devices, takes a second split height with the roles exchanged, so OA and OB each hold one piece on either side at mirrored heights, and every stub has its mirror image on the other side.
- OA, OB, OUTP and OUTN each cross the axis once, on a metal 4 strap between the metal 3 link of their left pieces and that of their right pieces. OA and OB cross below the block between two lines at VSS, and each of their links runs as far down as the lower strap, so both see the same neighbours and the same length of wire. The latch outputs cross over the middle of the PMOS row, where each output's strap passes over both sides alike.
- Shield tracks at VDD separate the latch outputs from DP and DN and from CLKC in the two upper channels. DP and DN, which the A B B A pair spreads over both sides, take full tracks of equal length in the top channel.
- The tail switch is drawn as two 0.5 um fingers with TAIL outside, so DP and DN face the same diffusion. The cross-coupled NMOS turn their VSS diffusion to the tail reset, and the side devices keep 2 um clear of the middle ones.

The first floorplan gave each net its own track height and read a threshold of 6.96 mV with no mismatch. The next put mirror nets at heights mirrored about the channel's middle, which gave 0.64 mV at tt, moved the threshold with the clock's edge rate, and left the comparator with a memory of its last decision over 0.16 to 0.64 mV. The layout above reads 0.07 mV at tt, and its memory is smaller than the schematic's.

### Extracted figures

| net | extracted (fF) | estimate in the earlier schematic (fF) |
|---|---|---|
| TAIL, with the pair's n-well | 29.4 | 10 |
| DP, DN | 13.5, 13.4 | 1 |
| OA, OB | 19.1, 19.1 | 1.5 |
| INP, INN | 3.1, 2.8 | 1 |
| CLKC | 13.4 | 2 |
| OUTP, OUTN | 11.8, 11.8 | 0.5 |

These are the sums of every capacitor that Magic extracts on the net, couplings included (`signoff extract signoff/tousar_comparator.toml`).

The threshold with no mismatch comes from `signoff sim signoff/tousar_comparator.toml comparator_offset --corner C --samples 0`. The 0.2 ns column is the same run on a scratch copy of the deck whose clock edges are 0.2 ns instead of 1 ns. The memory is the difference between the threshold after a high decision and the threshold after a low one (benches/comparator_memory.sp; for this drawing `signoff sim benches/characterise.toml comparator_memory`, and for the earlier ones a scratch configuration with the same library). Inputs between the two make decisions that alternate. The rows of this drawing were run on commit 835d30f, on Magic's extraction of the comparator.

| threshold with no mismatch, memory (mV) | tt | ss_cold | ff_hot |
|---|---|---|---|
| earlier drawing, 1 ns edges | 0.644 | 0.333 | 1.161 |
| earlier drawing, 0.2 ns edges | 0.542 | 0.323 | 0.667 |
| earlier drawing, memory | 0.480 | 0.146 | 1.104 |
| this drawing, 1 ns edges | 0.073 | 0.063 | 0.042 |
| this drawing, 0.2 ns edges | 0.073 | 0.063 | 0.071 |
| this drawing, memory | 0.022 | 0.002 | 0.096 |
| schematic, memory | 0.038 | | 0.178 |

The memory at ff_hot belongs to the devices, as the schematic has 0.178 mV there, centred on zero. On this layout the band at ff_hot runs from −0.041 to 0.055 mV, and the offset search with 1 ns edges ends inside it at 0.042 mV. DP carries 0.07 fF more to TAIL than DN does, and the two change places when DP and DN change places in the top channel, but we did not find where in that channel it arises.

| figure | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|
| offset, worst of 30 seeds (mV) | 7.33 | 7.69 | 6.83 | `signoff run signoff/tousar_comparator.toml -j 8` on commit 835d30f, and its CI |
| offset, sample sigma of the 30 seeds (mV) | 2.34 | 2.26 | 2.81 | same run |
| input-referred noise, estimate from .noise (mV rms) | 0.153 | 0.357 | 0.179 | same run |
| integration time T (ns) | 5.16 | 6.34 | 3.08 | same run |
| input capacitance while integrating (fF a side) | 56.6 | 42.5 | 60.4 | same run |
| input capacitance in reset (fF a side) | 88.8 | 91.3 | 84.3 | same run |
| decision time for ±0.23 mV (ns) | 12.4 | 149.7 | 6.9 | benches/characterise.toml comparator_decision, commit 835d30f |
| energy a decision from VDD (pJ) | 0.680 | 0.498 | 0.931 | benches/characterise.toml comparator_energy, commit 835d30f |
| threshold shift, every group switched (mV) | 0.000 | 0.000 | 0.100 | benches/characterise.toml kickback, commit 835d30f |

The row of the specification holds at every corner. The worst seed is sample 18 at each corner (−7.33, −7.69 and −6.83 mV), a draw in which the input pair alone makes about −8 mV. A seed's draw goes to the devices in the order of the extracted netlist, which changes with the drawing, so seeds cannot be compared one by one across drawings.

The input pair sets most of the offset at every corner. We found each device's share as its threshold sigma from the kit's coefficients times the offset that one millivolt of its threshold makes, with the mismatch off (a scratch run on this extraction that moved each device's delvto by ±10 mV). The kit's mismatch on these devices is a threshold shift only.

| sigma from each group (mV) | tt | ss_cold | ff_hot |
|---|---|---|---|
| input pair | 2.48 | 2.48 | 2.52 |
| cross-coupled PMOS | 0.78 | 0.37 | 1.64 |
| cross-coupled NMOS | 0.22 | 0.15 | 0.81 |
| reset switches | 0.06 | 0.01 | 0.17 |
| all | 2.61 | 2.51 | 3.12 |

The latch's share is largest at ff_hot, where the pair integrates for the shortest time. With minimum reset switches the integration there lasted 1.09 ns, the switches' own 56 mV of threshold sigma reached the input, and the worst seed read 15.4 mV (the failure log has the case).

The two pair faults of the converter's configuration patch the layout as well as the schematic, so LVS still matches and the extraction carries the slip. On scratch copies of the project with each patch applied to this layout, comparator_offset with no mismatch at tt read 63.1 mV for the well tied to VDD, where the layout gives the B fingers a well of their own with a tap to VDD, and −119.7 mV for the narrow device. The SNDR of 37.1 dB with the narrow device is from the model bench on the earlier drawing and was not run again. tests/faults/comparator_finger_on_other_drain.patch draws one B finger onto DP, and the comparator's own configuration lists it as a fault that LVS catches.

| run | CPU |
|---|---|
| comparator_offset, one seed | 5.8 s |
| comparator_noise, each corner | 13.1 s |
| comparator_memory, one corner | 14.8 s |
| Magic's extraction and netgen, `signoff extract` | 1.4 s |
| Magic's and KLayout's DRC with LVS, `signoff run --only drc,lvs` | 5.7 s |
| `signoff run signoff/tousar_comparator.toml -j 8`, all | 523 s (76 s of wall time) |

## Energy

The energy a decision misses the plan's 0.5 pJ at ff_hot by 86%. The comparator_energy bench (benches/characterise.toml, make comparator-energy) repeats the decision bench and follows the charge of the +0.23 mV decision, over its evaluation and the reset that clears it, through each device that joins the comparator to VDD or VSS. The split closes to within 0.01% on both sides, and the bench fails if it does not close to 2%.

| where the charge from VDD goes, ff_hot, extracted comparator | pJ | share |
|---|---|---|
| input pair's gate charge, lent to the top plates while integrating and dumped to VSS in reset | 0.410 | 44% |
| tail, DP and DN, their own capacitance (44 fF in all) | 0.174 | 19% |
| SR latch flipping (NOR output nodes and their short-circuit current) | 0.156 | 17% |
| OA or OB, the winning side charged to VDD (27 fF) | 0.107 | 11% |
| cross-coupled NMOS while regenerating (the losing side and the crowbar current) | 0.084 | 9% |
| total from VDD, as in the decision bench | 0.931 | |
| CLKC's own load, drawn by the logic's OR gate in the converter and not in the total | 0.153 | |

Most of it enters through the tail switch (0.775 pJ), the rest through the latch's PMOS (0.156 pJ). The pair's gate charge dominates. While the comparator integrates, the tail and the pair's n-well rise from VSS to VDD under gates held at VCM, and each channel goes from accumulation to strong inversion. That takes about 100 fC a side (75 fF a device over 1.38 V) out through the gates onto the top plates, which on a 4.7 pF plate is a common-mode kick of 22 mV. The charge comes back in the reset and leaves to VSS through the tail and drain reset switches, so it is paid from VDD on every decision. The long reset switches' gates are most of CLKC's own load.

The tail reset adds about 0.2 pJ of this. With the reset switch taken out of a scratch copy of the bench on the schematic, the tail started each evaluation at 1.09 V at ff_hot, the gates lent 56 fC a side, and the decision cost 0.485 pJ against 0.684 pJ with it. The gate charge follows the pair's area, which the offset sets, and the tail's full swing, which the tail reset needs to keep the transfer straight, so the comparator was not resized for energy and the budget line stays missed at ff_hot. It is a budget line, not a row. At 0.931 pJ, 11 decisions a conversion and 200 kS/s the comparator draws 2.0 uW at ff_hot, and 1.5 uW at tt (0.680 pJ).

## Noise estimate

ngspice devices make no noise in a transient, so the comparator's noise is an estimate from .noise. The comparator_noise bench first runs a transient from reset and finds the integration phase of the second evaluation. Takeover is where the latch outputs have risen 25 mV, and the integrating nodes' common mode there is the takeover voltage. At tt the current-limited tail delays the start of integration by about a nanosecond, so the time from CLKC falling overstates the integration. T is the shorter of that time and the takeover voltage divided by the slope of DP and DN at half of it (5.16 ns at tt on the current netlist).

A second copy of the comparator is then held with its clock low and a long kit NMOS sinking the pair current on each integrating node. A bisection of the sinks' gate voltage (30 steps) puts DP and DN at the mid-integration voltage to within 0.1 mV, and the bench fails if it cannot. On the earlier netlist the tail then settled 3 to 15 mV below its mid-integration value, which puts the pair's gm slightly low and the estimate on the high side. The input-referred noise of the comparator's own devices is integrated from 10 Hz to 1/(2T). The bench's sinks and resistors stand in for noiseless integrating capacitance and for the array, so their share is taken out using ngspice's per-device totals. On the earlier netlist with a floating tail, two different sinks (1 / 4 um and 2 / 2 um), whose share of the total was 35% and 57% at tt, gave the same figure to within 1%, and flicker noise added little: a lower limit of 1 MHz in place of 10 Hz gave 0.373, 0.181 and 0.503 mV against 0.373, 0.187 and 0.504 mV. Neither check was repeated on the current netlist.

## Offset

comparator_offset makes one decision a clock, as in a conversion, and moves the differential input by successive approximation during the reset half. Seventeen decisions halve a window of ±128 mV to 2 µV, wide enough that the planted narrow-pair fault (about −120 mV at tt) still reads its true threshold. OUTP is read 5 ns after the rising edge, while the latch holds it. signoff runs 30 seeds with the kit's mismatch at each of tt, ss_cold and ff_hot, and each takes about 6 s of CPU. The comparator's own configuration also holds the 30 seeds at ff_hot as a row of its own, comparator_offset_ff_hot.

## Planted fault

tests/faults/comparator_pair_well.patch ties the n-well of one input device to VDD instead of the tail, a slip that the two-device well layout invites. The body effect shifts that device's threshold, and the comparator_offset row fails. On a scratch copy of the project with the tail reset in place, `signoff run` with the patch applied gave offsets of 63.3 to 64.0 mV over the 30 seeds (all 30 over the limit), against 7.15 mV at worst for the clean netlist. That search still ended at ±64 mV, so those offsets are at the window's edge and the true ones lie beyond it. The comparator_noise row does not see this fault, because the bench holds both sides at the same drain voltage and the noise density barely changes.

tests/faults/comparator_narrow_pair.patch draws one input device at w = 1.8 for w = 18, a dropped digit. The model takes the comparator's threshold from its block run, so the fault reaches the model's figures: at tt the threshold read −88.6 mV, the coherent record clipped on 329 codes, and the SNDR fell to 42.0 dB, which the sndr row fails (the record of runs).

## CPU time

| bench | CPU a corner or sample |
|---|---|
| comparator_noise | 13 s |
| comparator_offset | about 6 s a seed, 2.9 min for 30 |
| comparator_decision | 3.5 to 5.5 s |
| comparator_energy | 8 s |

## Not done

The clock is fed from a source through 50 Ω with 1 ns edges rather than from the kit OR gate, and the outputs are loaded by an estimated capacitance rather than a flip-flop's transistors. Kickback onto the array is measured by the kickback bench (benches/characterise.toml kickback, make kickback), which finds the comparator's threshold with every group at VCM and with every group switched: the threshold moved by less than 0.001 mV at tt and ss_cold and by 0.100 mV at ff_hot. That bench drives CLKC from the kit's or2_2 netlist as signoff supplies it, not the extracted cell of the converter benches, so its thresholds are not the converter's offset.
