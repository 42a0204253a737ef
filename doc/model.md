# Error and energy model

The model in model/tousar.py predicts what the transistors would give on records far too long to simulate: the SNDR of a 4,096-point coherent record, the DNL over 200 mismatch draws and the mean VREF energy of a conversion. It is a charge-redistribution SAR written as its equations. Each number it needs comes either from the netlist that sign-off simulates or from a short block run at the same corner, so the model moves with the corner, the extracted array and every circuit change.

## Array

The array enters as the capacitance from each top plate to every node of the extracted netlist (build/signoff/…/netlists, the array's Magic extraction). After sampling a top plate floats, so moving bottom plate x by dV moves it by

    dVtop = C(top, x) · dV / Ctop,    Ctop = sum of C(top, ·) + Cextra

where Cextra is what the array's netlist does not hold: the sampling gate's and the comparator's capacitance on the top plate. Group g's step on a decision is the P plate's move less the N plate's, with the P-side bottom plate going from VCM to 0 (decision high) or to VREF (decision low) and the N side the other way. Because every group starts at VCM, the common mode of the top plates stays put to first order, and the model prints the residual move for the tests.

The reader finds the array by its nets, not by a subcircuit's name, so it serves the array's own extraction and a flat extraction of the whole analog core alike. The array's units are the MIM units on TOPP or TOPN, in whichever one subcircuit holds units between a top plate and a bottom plate (BP0 to BN8). Ring dummies on VSS are left out. The reader fails when no subcircuit or two of them hold such units, and when a plate of the array carries no capacitor line, because a schematic array holds only MIM units and must never pass for the extraction.

Every MIM unit counts as Cu, which the gain run prints at the corner (the kit's area and perimeter terms of one 2 × 2 µm unit). Cextra is fitted once a corner so that the sum of the nine model steps equals the sum measured in the gain run, by bisection over −0.5 to 2 times the array's own capacitance.

## Top plates

The model bench prints what the top plates see. A side's array is its 512 units, the VCM unit among them, with the wiring between its top plate and its own bottom plates, which adds to the weights. Every other capacitance on the top plate is its parasitic: top_plate_parasitic_extracted_p_ff and _n_ff are the extraction's part, _pct the same in percent of the side's array, and top_plate_parasitic_p_pct and _n_pct add Cextra, so they hold the gate, the comparator and the wiring together. The plan's budget for that whole is 3% a side.

When the array's netlist is the whole core, the bench also prints top_plate_coupling_worst_ff, the largest capacitor line between a top plate and a clocked or data net (SAMPLE, CLKC, CMP, CMPN, UP0 to UP8, DN0 to DN8 and the sampling gate's inner drive nets), and a line naming that net. The plan's budget is 0.05 fF, under which a 1.8 V edge moves a top plate by less than 0.01 LSB. A core netlist that lacks any of those nets fails, so that a net named otherwise is not passed over. On the array's own extraction there is no such net, and the bench says so in place of the figure.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| extraction's parasitic a side (fF) | 43.8 | 43.8 | 43.8 |
| the same in percent of the array | 0.87 | 0.72 | 1.05 |
| with Cextra, percent of the array | 3.01 | 2.60 | 3.44 |
| Cextra (fF) | 108.3 | 114.3 | 99.8 |

These are from `signoff sim signoff/tousar.toml model --corner CORNER` at each corner on commit 61dad18, with every block drawn and extracted on its own. The whole is over the 3% budget at tt and ff_hot. The extraction's part counts the top plate's 0.7 fF of wiring to VCM, which cdac_weights counts with the array, so its Cp reads 43.1 fF.

## Mismatch

Each unit varies by σu = A / sqrt((W + dW)(L + dW)), with A the kit's sw_mm_cmim and dW its sw_cap_mim_dw, both read from the model files that the corner's header includes. A group of n units moves by σu · Cu · sqrt(n). A draw is seeded (seed 1) and the DNL row is the worst DNL magnitude over 200 draws. The systematic DNL, the array as extracted without mismatch, is printed beside it.

## Conversion

A conversion is ten decisions. Each decision compares the residue with the comparator's threshold, plus comparator noise when a noise figure is given, and then moves the residue by the decided group's step. The code is resolved to a fraction of an LSB exactly as the convert bench resolves the transistors' code: the residue before the last decision, less the threshold, over the unit group's step, clipped to the code's cell.

The input reaches the top plates through the sampling gate, whose held value is

    Vheld = p(Vin) + (dVin/dt) · q(Vin)

with p and q cubics. p carries the gate's gain, offset and charge injection, and q its tracking error on a moving input. Both are fitted to the sampling run, and the coherent record uses them.

## DC transfer

A held voltage is not quite what a conversion balances. We first fitted the DC conversions' p to the six held inputs of the gain run, and the model's code errors then bent away from the endpoint line by about 0.27 LSB at a quarter and three quarters of full scale, while the transistors' stayed within 0.06 LSB. The balance run shows why. It holds ten inputs at the centres of codes that no bench converts, each placed by the held-voltage fit, and forces each frame's decisions to its code. If the held voltage were what the conversion balances, every frame would end half a unit step from zero. At tt they end off by +0.54 LSB at code 20, −0.27 LSB at code 230, +0.26 LSB at code 793 and −0.54 LSB at code 1003, a gain term with a cubic of the opposite sign to the held voltages' own. The gain run hints at the cause: the nine groups together move the top plates by 1.1648 V from ±0.95 V, 1.1642 V from ±0.45 V and 1.1652 V from ±0.1 V, so the array's steps depend on where the top plates sit, as they would with a nonlinear capacitance on them (the comparator's input and the gate's junctions). We have not run a separate test of that cause.

The DC transfer is therefore fitted to what the balance run's conversions balance: the residue before the last decision less the model's own moves for the code. The convert bench prints the distance of both fits from their endpoint line at a quarter and three quarters of full scale (model_held_bend_lsb and model_balanced_bend_lsb), 0.73 and 0.10 LSB at tt over the full-scale span, and with the balanced fit the agreement at tt fell from 0.286 to 0.134 LSB (`signoff sim signoff/tousar.toml convert --corner tt`, schematic blocks and extracted array). make convert-between converts nine other inputs (benches/between_codes.sp) at every corner and prints the same figures. On every block drawn it read 0.246, 0.312 and 0.295 LSB of agreement at tt, ss_cold and ff_hot, where the held-voltage fit would have read 0.847, 0.793 and 0.708 LSB (the record of runs).

The coherent record still uses the sampling run's held-voltage p, so the SNDR carries the held voltage's bend, which makes it pessimistic by an amount we have not measured.

## Noise

ngspice devices are silent in a transient, so every noise figure here is an estimate and is printed with "estimate" in its name. Three kinds of noise reach a decision, and we keep them apart because they act at different times.

The comparator's own input-referred noise comes from its bench (comparator_noise) and is fresh at each decision.

The charge frozen on the top plates when the gate opens is drawn once a conversion. By equipartition each top plate keeps a charge variance of kT·C, where C is its capacitance with the bottom plates held, so the held difference varies by

    σ² = kT/Cp + kT/Cn

The kT/C run (benches/model_ktc.sp) measures Cp and Cn from each top plate's impedance at 1 MHz with the gate off. At tt they are 5.21 pF each (the array's 4.73 pF with the gate, the comparator's input and the wiring), which gives 39.9 uV rms.

The array also bounces at each decision. With the gate off, the thermal noise of the drivers' switches moves the bottom plates, and the array divides it onto the top plates. The kT/C run takes this as the differential top-plate noise with the gate off, integrated from 1 kHz, far above the off gate's corner, so the frozen charge is left out. At tt it is 0.131 mV rms. We add it to the comparator's noise in quadrature at each decision without the comparator's integration filtering it, so this term is pessimistic.

The same run also prints the top plates' noise with the gate on (0.134 mV rms at tt). That is the whole voltage noise of a tracking plate, whose capacitance to ground through the drivers' VCM switches is only the plate's parasitic and the bottom plates' own, so it is neither the frozen charge nor the bounce, and the model does not use it. Earlier versions added this figure once a conversion.

| noise | source | when drawn | tt, mV rms |
|---|---|---|---|
| comparator | comparator_noise, .noise | each decision | 0.218 |
| array bounce | model_ktc, gate off, .noise | each decision | 0.131 |
| sampled charge | kT/Cp + kT/Cn, Cp and Cn from model_ktc | each conversion | 0.040 |

The tt figures are from `signoff sim signoff/tousar.toml model --corner tt` on the schematic blocks and the extracted array. In the coherent record each sample gets a seeded Gaussian draw of the sampled charge noise and each decision one of the comparator's and the bounce's noise together.

## Spectrum and clip margin

The record is a −0.5 dBFS sine at 2039/4096 of fs (99.6 kHz at 200 kS/s), 4,096 samples, on the converter's own full scale. The full scale is half the differential range of the DAC as stepped, the sum of the nine group steps plus one unit step. SNDR takes the signal bin against every other bin but DC. The clip margin is the full scale less the sine's peak and the threshold's magnitude, so a negative margin means that the converter clips.

## VREF energy

The closed form is

    E = 170.2 · Cu · VREF² + VREF · (VREF − VCM) · Cb

The first term is the array's own mean energy with VCM at half VREF, from the switching sequence summed over every code. The second is the bottom-plate parasitic Cb of each group whose plate goes to VREF, charged from VCM. The power bench compares the energy it measures on transistors with this value, taking Cu and Cb from the extracted array.

## Block runs

Every block run is a short deck in benches/, built on the corner's header and the netlist that sign-off hands the bench ($SIGNOFF_HEADER, $SIGNOFF_NETLIST), and run by model/spice.py in the bench's own folder.

| run | deck | gives |
|---|---|---|
| gain | model_gain.sp | held inputs at ±0.95, ±0.45, ±0.1 V and every group's step on each decision, with the array, gate, drivers and comparator, decisions forced |
| threshold | comparator_offset.sp | the comparator's threshold by successive approximation over ±128 mV |
| comparator noise | comparator_noise.sp | input-referred noise (estimate) |
| kT/C | model_ktc.sp | top-plate noise with the gate on and off (estimates), and each top plate's held capacitance |
| sampling | model_sampling.sp | the held value of a 1.1 V sine at 15/32 of fs over 32 frames |
| balance | model_balance.sp | ten frames at the centres of other codes, decisions forced to each code, for the DC transfer (convert bench only) |

## Benches

The model bench (`python3 -m model.bench`) runs the five block runs and prints the SNDR, DNL and clip margin rows with the figures behind them. The convert bench (`python3 -m runners.convert`) runs the gain, threshold and balance runs, then the nine DC conversions on transistors, then the model's prediction of the same nine inputs, and prints code_error_delta_lsb, the largest difference between the model's and the transistors' code errors. Each code error is the resolved code less the ideal code of the applied input, so gain and offset count.

## Tests

tests/test_model.py checks the equations on cases with known answers: an ideal array converts every code, a known gain and offset are reproduced in the code errors, the top plates keep their common mode, the extra capacitance is fitted back from steps made with it, the SNDR of an ideal 10-bit quantiser on a −0.5 dBFS sine is within 0.5 dB of 61.3 dB (6.02 · 10 + 1.76 − 0.5), and a missing or garbled netlist fails with a clear error. tests/test_netlists.py reads the small netlists in tests/cases/array: a flat core with its wiring booked and its couplings read, the array's own extraction, a schematic array and a netlist without an array, which fail. Two planted slips, a swapped capacitor weight and a sign error in VCM, are [[fault]] entries of signoff/tousar.toml that these tests catch.
