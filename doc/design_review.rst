Design review
=============

The design review of the plan found ten faults (R1 to R10), and a second
reading of the plan and the specification found three more cases (T1 to T3).
A third round read the first cut as landed and found seven more (F1 to F7),
and a fourth read the plan beyond the specification and the landed design and
found six (G1 to G6). H1 came later.
This table keeps each finding with its failing case, its severity, the fix that is
now in the design and the test or run that covers it. Where the covering run is
still to come, the part that will bring it is named and the item is on the
pending list.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A driver port named GND became node 0, so every pull-down input was tied
       low and the nine codes at typical would have read 0, 0, 89 ... 1023.
     - serious
     - Ports are PULL_UP and PULL_DOWN and no node is called gnd.
     - The convert bench, and a test that rejects a gnd node in every netlist of
       the project and in the built logic netlist.
   * - R2
     - A standard-Vt sampling gate has a dead band near 0.9 V at ss_cold, so six
       of the nine inputs and the sine fail.
     - serious
     - The sampling gate and the drivers' VCM switch use LVT devices, with the
       PMOS n-well at VDD.
     - The switch-resistance sweep over 0 to 1.2 V (make switch-resistance) and
       the convert bench at every corner. Hold droop at ff_hot: make hold-droop.
   * - R3
     - The test mode lost its code, because loads came in multiples of 12 edges
       and frames wrote decisions into the code.
     - serious
     - A separate code register written only by shifts, a shift on every edge
       with TEST_EN and SCAN_EN high, and DEC registered at the end of the frame.
     - The logic bench (load, read back on SCAN_OUT, frames on both sides of
       T(k)), and the testmode bench on transistors at every corner.
   * - R4
     - Rounding alone gave up to 0.875 LSB of endpoint-fit error, so the row
       could flip after an unrelated change.
     - serious
     - Each code is resolved by the residue before its last decision, in units of
       the unit group's own step, and clipped to its own cell.
     - The convert bench, and tests of the resolving code with a known answer and
       with a residue outside its cell.
   * - R5
     - Top-plate parasitics shrink the DAC range but not the input, so the
       -0.5 dBFS sine clipped at the low-capacitance corner.
     - serious
     - Full scale is the converter's own range, and Cp is budgeted at 3% of the
       array.
     - The model bench prints the clip margin at every corner: 65.3, 65.5 and
       65.0 mV at tt, ss_cold and ff_hot, with no clipped code in the record
       (model, CI of commit baf5fbb).
   * - R6
     - Bracketing and bisecting each transition over the whole offset range did
       not fit in the run time.
     - serious
     - Each T(k) is predicted from one frame's residue and then bisected over
       ±0.5 LSB inside one transient.
     - Superseded by F2: the testmode bench in signoff/tousar.toml brackets
       and bisects each level, with the logic co-simulated, at every corner.
   * - R7
     - The VREF closed form left out the bottom-plate parasitic, which adds about
       7% of the energy.
     - serious
     - The closed form adds 0.5 VREF² Cb for each group, with Cb from the
       netlist.
     - The power bench, and tests of the closed form with a known Cb.
   * - R8
     - A forced test code with the input at full scale drove the top plates
       beyond the rails.
     - minor
     - Superseded by T1. Testers keep the input within ±0.6 V differential of
       T(k), which keeps both top plates between 0 and 1.2 V.
     - The logic bench's frames away from T(k), and the frame 0.6 V below
       T(513) in make testmode-null.
   * - R9
     - The logic needs about 40 flip-flops, not 30, and overran its power line.
     - minor
     - Every register is counted, the code register and DOUT are clock-gated,
       and the logic budget is 5.5 uW.
     - The power bench, which prints the logic's share.
   * - R10
     - The PMOS input pair has about 80 mV of overdrive at ss_cold.
     - minor
     - A pfet_01v8 pair of about 7 um² with its n-well on the tail, and decision
       time watched at ss_cold.
     - make comparator-decision, with 0.1 LSB of input at ss_cold.
   * - T1
     - A test frame that replays the code only while the comparator agrees is an
       ordinary conversion, so DEC always equals DOUT ≥ k and the testmode row
       compares a conversion with itself. A first decision with a 5 mV memory
       error would go unseen.
     - serious
     - In a test frame the groups above the code's lowest set bit j follow the
       code whatever the comparator says, and DEC takes only the bit-j decision.
     - The logic bench's memory-error case, and the testmode bench on
       transistors at every corner.
   * - T2
     - A .noise run of a StrongARM has no defined operating point or bandwidth,
       so its figure depends on the deck's stop frequency.
     - serious
     - The input pair is biased at the integration phase's currents and
       voltages from a transient, and the noise is integrated over 1/(2T) with
       T the measured integration time, at each corner.
     - The comparator_noise bench.
   * - T3
     - Entering test mode in the middle of a frame loaded only four of the ten
       bits under one reading of the rules.
     - minor
     - Any rising edge with TEST_EN and SCAN_EN high aborts the frame and shifts
       one bit, that edge included. TEST_EN alone is sampled only at R0.
     - The logic bench's mid-frame scan case.
   * - F1
     - convert took 3,051 to 3,761 s of CPU a corner and power 3,379 s, about
       14,000 s in all, so CI would take about two hours on a 2-core machine.
     - serious
     - KLU with bypass in the transient benches, the logic co-simulated in
       Icarus through d_cosim in convert and testmode with kit cells as
       transistors at every boundary to an analog block, and a budget of
       10,000 s of CPU for every run of signoff together.
     - The co-simulated convert (500 to 560 s of CPU a corner) and testmode
       (about 1,000 s) benches and the power bench (about 930 s) in the record
       of runs, and the timed .ci/run on a clean clone recorded there.
   * - F2
     - The testmode bench ran outside CI, and its windows of ±0.5 LSB were
       centred on a prediction, so a bench error of half an LSB put its one
       result (ff_hot) on the window's edge.
     - serious
     - The normal level is bracketed and bisected, the test level is searched
       ±0.5 LSB around it and the window moves when the level lies outside,
       so a larger difference is still located. T(513) and T(768) run at every
       corner in CI, T(512) and T(256) outside it.
     - The testmode bench in signoff/tousar.toml at every corner (0.031 to
       0.156 LSB, no window moved), and make testmode-null for T(512) and
       T(256). The first cut's result is explained in the failure log.
   * - F3
     - Resolved codes took the residue from zero, while the decisions carry the
       comparator's threshold, so a linear converter with a 0.905 mV threshold
       read 0.37 LSB of endpoint-fit error.
     - serious
     - The threshold is estimated in the same run between the largest residue
       decided low and the smallest decided high, over every decision, and
       taken off the residue before resolving.
     - Tests in which linear converters with thresholds of 0.905 and −0.6 mV
       read no endpoint-fit error, and the convert bench, which prints the
       threshold and its bounds.
   * - F4
     - Code errors from the endpoint line cannot see gain or offset, so an
       ideal quantiser would pass the agreement row.
     - serious
     - A code error is the resolved code less the ideal code of the applied
       input, and the model takes its gain and threshold from block runs at
       the same corner, in the convert bench.
     - The convert bench's code_error_delta_lsb (0.286, 0.143 and 0.416 LSB
       at tt, ss_cold and ff_hot, against code errors of up to 20 LSB;
       extracted array and model, CI of commit baf5fbb), and
       tests/test_model.py, in which a known gain and offset are reproduced
       and the agreement sees a gain error that an endpoint fit removes.
   * - F5
     - The array's schematic held 20 ideal capacitors for estimated plate
       loads, which LVS fails.
     - serious
     - The schematic holds only the MIM units and dummies, the extraction
       carries the loads, and the ring dummies have both plates on one net.
     - The lvs check of signoff/tousar_cdac.toml, which matches 1024 devices
       and 22 ports, and its planted layout fault, which lvs catches.
   * - F6
     - An array with 0.5 LSB of systematic DNL meets array_dnl but leaves the
       200 mismatch draws no room in the DNL row.
     - minor
     - The layout aims at 0.3 LSB of systematic DNL, and the row stays at the
       specification's 0.6 LSB.
     - cdac_weights on the extracted array prints 0.063 to 0.092 LSB, and
       signoff run signoff/tousar_cdac.toml judges array_dnl. The model bench's dnl row, the
       worst of 200 draws on the extracted weights, reads 0.138 to 0.165 LSB
       (model, CI of commit baf5fbb).
   * - F7
     - At 1.2 V below T(513) the forced D9 takes TOPP to −0.29 V.
     - minor
     - Testers keep the differential input within ±0.6 V of T(k).
     - make testmode-null ends with one test frame 0.6 V below T(513): TOPP
       dips to −17 to −49 mV and TOPN peaks at 1.21 to 1.22 V over the frame,
       kicks included (the record of runs).
   * - G1
     - With START low and CLK running, a clock tree that the flow builds on the
       free-running clock would take about 220 fJ a cycle, so the idle logic
       would draw about 0.69 uW against the 0.3 uW target, while the power
       bench's synthesised netlist, which has no tree, would read about 0.16 uW.
     - serious
     - No tree on the free-running clock net, any tree behind the new clock
       gate, and the idle figure taken on the extracted macro with its routed
       logic.
     - Open. The idle power row on the extracted macro comes with conversion
       on request, after the macro is assembled.
   * - G2
     - A drawn core named tousar_core clashes with the power bench's top, and
       readers that look for the subcircuit tousar_cdac find none in a
       flattened core, so convert and the model would stop, or would read the
       schematic array if the blocks were listed beside the parent.
     - serious
     - The core is drawn as tousar_analog without estimated wire loads, the
       readers find the array by its nets and fail on a netlist without wiring
       capacitance, and a signoff sim run shows how a block bench is served
       once the parent is listed.
     - tousar_analog is drawn and listed with its layout in signoff/tousar.toml.
       A signoff sim run of comparator_offset and comparator_noise with the
       core listed read the comparator's own extraction (8.333 mV, 0.239 mV
       rms, as before), and the model bench lists the core and the comparator,
       each extracted. The readers find the array by its nets, also through
       the macro's instance prefix, and tests/test_netlists.py and
       tests/test_model.py show a schematic array and a netlist with no array
       failing. Convert, testmode, power and the model ran on the extracted
       core at every corner in the CI of commit 742a72d.
   * - G3
     - A registered START would move frame 0 from 208 ns to 625 ns, so the
       convert transient would end before its ninth code and the testmode
       bench would count edges into the wrong decisions.
     - serious
     - START is taken by the sequencer's next-state logic and the clock gate's
       latch without a register of its own.
     - Open. Conversion on request brings the convert and testmode benches
       with START tied high, and the logic bench's START cases.
   * - G4
     - The plan's block rows differed from the locked rows (the comparator's
       noise row, and driver_settling read at the top plates 833 ns after the
       return to VCM).
     - minor
     - Each block configuration takes its rows and definitions from its
       locked limits file.
     - signoff lock, and signoff run of tousar_comparator, tousar_sample and
       tousar_driver, each including its locked file.
   * - G5
     - The model added the top plates' whole voltage noise with the gate on,
       0.134 mV rms at tt, once a conversion, three times the charge that the
       sampling edge freezes.
     - minor
     - The model draws the sampled charge noise, kT/Cp + kT/Cn with Cp and Cn
       measured with the gate off (39.9 uV at tt), once a conversion, and the
       array's bounce with the gate off (0.131 mV at tt) at each decision with
       the comparator's noise. Both are estimates.
     - The model's kT/C run, which prints the tracking noise, the bounce and
       both held capacitances, and tests of the two noise equations (model
       bench at tt, schematic blocks and extracted array).
   * - G6
     - The model's DC transfer, a cubic fitted to six held voltages, bent by
       about 0.27 LSB at a quarter and three quarters of full scale where the
       transistors bent by under 0.06 LSB, and the agreement row kept 0.08 LSB
       of margin at ff_hot.
     - serious
     - A balance run forces ten frames at the centres of other codes to their
       codes, and the model's DC transfer is fitted to what those conversions
       balance. At tt the held voltages' fit bends by 0.73 LSB and the
       balanced fit by 0.10 LSB, and the agreement falls from 0.286 to 0.134
       LSB (convert bench at tt, schematic blocks and extracted array).
     - The convert bench, which prints both bends beside the agreement row,
       and make convert-between, nine other inputs at every corner, which read
       0.246, 0.312 and 0.295 LSB at tt, ss_cold and ff_hot where the
       held-voltage fit would have read 0.847, 0.793 and 0.708 LSB (commit
       26b4a41, every block extracted, the record of runs).
   * - H1
     - Offset binds at every corner, and 30 seeds read 15.4 mV at ff_hot.
     - serious
     - Reset switches 0.42 / 1.5 um cut their sigma from 56 to 7 mV and
       lengthen integration at ff_hot.
     - comparator_offset at every corner and comparator_offset_ff_hot.
