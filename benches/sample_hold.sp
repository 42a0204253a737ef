Tousar sampling gate: the nine DC inputs held on the extracted array

.include benches/nine_codes.sp

.param tclk = {1 / 2.4e6}
.param lsb = {vref / 512}
.param tq = 1n
.param tstart = 20n
.param ttrack = {2 * tclk}
.param tchange = 300n
.param thold = 500n
.param tframe = {ttrack + thold}
.param tstep = {tstart + 10 * tframe}

* Gear, because trapezoidal ringing on the floating top plates moves a held
* value, and a tight reltol, because 0.1 LSB is 2e-4 of the input range.
.option method=gear reltol=1e-5

* supplies and VCM through its source impedance
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Vvcm vcm_source 0 {vcm}
Rvcm vcm_source vcm 200

* Inputs through 100 ohm a side. Frame 0 warms the gate on the last input, so
* that frame 1 starts from the far end of the range. Each input changes
* during the hold before its own frame, as in a conversion.
Vinp inp_source 0 pwl(0 {vcm + (code8 - 511.5) * lsb / 2}
+ {tstart + 0 * tframe + ttrack + tchange} {vcm + (code8 - 511.5) * lsb / 2} {tstart + 0 * tframe + ttrack + tchange + 10n} {vcm + (code0 - 511.5) * lsb / 2}
+ {tstart + 1 * tframe + ttrack + tchange} {vcm + (code0 - 511.5) * lsb / 2} {tstart + 1 * tframe + ttrack + tchange + 10n} {vcm + (code1 - 511.5) * lsb / 2}
+ {tstart + 2 * tframe + ttrack + tchange} {vcm + (code1 - 511.5) * lsb / 2} {tstart + 2 * tframe + ttrack + tchange + 10n} {vcm + (code2 - 511.5) * lsb / 2}
+ {tstart + 3 * tframe + ttrack + tchange} {vcm + (code2 - 511.5) * lsb / 2} {tstart + 3 * tframe + ttrack + tchange + 10n} {vcm + (code3 - 511.5) * lsb / 2}
+ {tstart + 4 * tframe + ttrack + tchange} {vcm + (code3 - 511.5) * lsb / 2} {tstart + 4 * tframe + ttrack + tchange + 10n} {vcm + (code4 - 511.5) * lsb / 2}
+ {tstart + 5 * tframe + ttrack + tchange} {vcm + (code4 - 511.5) * lsb / 2} {tstart + 5 * tframe + ttrack + tchange + 10n} {vcm + (code5 - 511.5) * lsb / 2}
+ {tstart + 6 * tframe + ttrack + tchange} {vcm + (code5 - 511.5) * lsb / 2} {tstart + 6 * tframe + ttrack + tchange + 10n} {vcm + (code6 - 511.5) * lsb / 2}
+ {tstart + 7 * tframe + ttrack + tchange} {vcm + (code6 - 511.5) * lsb / 2} {tstart + 7 * tframe + ttrack + tchange + 10n} {vcm + (code7 - 511.5) * lsb / 2}
+ {tstart + 8 * tframe + ttrack + tchange} {vcm + (code7 - 511.5) * lsb / 2} {tstart + 8 * tframe + ttrack + tchange + 10n} {vcm + (code8 - 511.5) * lsb / 2}
+ )
Rinp inp_source vinp 100
Vinn inn_source 0 pwl(0 {vcm - (code8 - 511.5) * lsb / 2}
+ {tstart + 0 * tframe + ttrack + tchange} {vcm - (code8 - 511.5) * lsb / 2} {tstart + 0 * tframe + ttrack + tchange + 10n} {vcm - (code0 - 511.5) * lsb / 2}
+ {tstart + 1 * tframe + ttrack + tchange} {vcm - (code0 - 511.5) * lsb / 2} {tstart + 1 * tframe + ttrack + tchange + 10n} {vcm - (code1 - 511.5) * lsb / 2}
+ {tstart + 2 * tframe + ttrack + tchange} {vcm - (code1 - 511.5) * lsb / 2} {tstart + 2 * tframe + ttrack + tchange + 10n} {vcm - (code2 - 511.5) * lsb / 2}
+ {tstart + 3 * tframe + ttrack + tchange} {vcm - (code2 - 511.5) * lsb / 2} {tstart + 3 * tframe + ttrack + tchange + 10n} {vcm - (code3 - 511.5) * lsb / 2}
+ {tstart + 4 * tframe + ttrack + tchange} {vcm - (code3 - 511.5) * lsb / 2} {tstart + 4 * tframe + ttrack + tchange + 10n} {vcm - (code4 - 511.5) * lsb / 2}
+ {tstart + 5 * tframe + ttrack + tchange} {vcm - (code4 - 511.5) * lsb / 2} {tstart + 5 * tframe + ttrack + tchange + 10n} {vcm - (code5 - 511.5) * lsb / 2}
+ {tstart + 6 * tframe + ttrack + tchange} {vcm - (code5 - 511.5) * lsb / 2} {tstart + 6 * tframe + ttrack + tchange + 10n} {vcm - (code6 - 511.5) * lsb / 2}
+ {tstart + 7 * tframe + ttrack + tchange} {vcm - (code6 - 511.5) * lsb / 2} {tstart + 7 * tframe + ttrack + tchange + 10n} {vcm - (code7 - 511.5) * lsb / 2}
+ {tstart + 8 * tframe + ttrack + tchange} {vcm - (code7 - 511.5) * lsb / 2} {tstart + 8 * tframe + ttrack + tchange + 10n} {vcm - (code8 - 511.5) * lsb / 2}
+ )
Rinn inn_source vinn 100

* SAMPLE from a flip-flop's edge through 50 ohm and the wire from the logic:
* two clock cycles high at the start of each of ten frames
Vsample sample_source 0 pwl(0 0
+ {tstart + 0 * tframe + tq} 0 {tstart + 0 * tframe + tq + 1n} {vdd} {tstart + 0 * tframe + ttrack + tq} {vdd} {tstart + 0 * tframe + ttrack + tq + 1n} 0
+ {tstart + 1 * tframe + tq} 0 {tstart + 1 * tframe + tq + 1n} {vdd} {tstart + 1 * tframe + ttrack + tq} {vdd} {tstart + 1 * tframe + ttrack + tq + 1n} 0
+ {tstart + 2 * tframe + tq} 0 {tstart + 2 * tframe + tq + 1n} {vdd} {tstart + 2 * tframe + ttrack + tq} {vdd} {tstart + 2 * tframe + ttrack + tq + 1n} 0
+ {tstart + 3 * tframe + tq} 0 {tstart + 3 * tframe + tq + 1n} {vdd} {tstart + 3 * tframe + ttrack + tq} {vdd} {tstart + 3 * tframe + ttrack + tq + 1n} 0
+ {tstart + 4 * tframe + tq} 0 {tstart + 4 * tframe + tq + 1n} {vdd} {tstart + 4 * tframe + ttrack + tq} {vdd} {tstart + 4 * tframe + ttrack + tq + 1n} 0
+ {tstart + 5 * tframe + tq} 0 {tstart + 5 * tframe + tq + 1n} {vdd} {tstart + 5 * tframe + ttrack + tq} {vdd} {tstart + 5 * tframe + ttrack + tq + 1n} 0
+ {tstart + 6 * tframe + tq} 0 {tstart + 6 * tframe + tq + 1n} {vdd} {tstart + 6 * tframe + ttrack + tq} {vdd} {tstart + 6 * tframe + ttrack + tq + 1n} 0
+ {tstart + 7 * tframe + tq} 0 {tstart + 7 * tframe + tq + 1n} {vdd} {tstart + 7 * tframe + ttrack + tq} {vdd} {tstart + 7 * tframe + ttrack + tq + 1n} 0
+ {tstart + 8 * tframe + tq} 0 {tstart + 8 * tframe + tq + 1n} {vdd} {tstart + 8 * tframe + ttrack + tq} {vdd} {tstart + 8 * tframe + ttrack + tq + 1n} 0
+ {tstart + 9 * tframe + tq} 0 {tstart + 9 * tframe + tq + 1n} {vdd} {tstart + 9 * tframe + ttrack + tq} {vdd} {tstart + 9 * tframe + ttrack + tq + 1n} 0
+ )
Rsample sample_source sample 50
Cwire_sample sample vss 10f

* Bottom plates at VCM through 200 ohm each, about a driver's VCM switch.
* Group 8 moves as decision D9 = 1 would after the last hold is read, and
* its step over 256 is the LSB at the top plates.
Vstep_p8 step_p8 vcm pwl(0 0 {tstep} 0 {tstep + 1n} {-vcm})
Vstep_n8 step_n8 vcm pwl(0 0 {tstep} 0 {tstep + 1n} {vref - vcm})
Rbp8 step_p8 bp8 200
Rbn8 step_n8 bn8 200
Rbp7 vcm bp7 200
Rbn7 vcm bn7 200
Rbp6 vcm bp6 200
Rbn6 vcm bn6 200
Rbp5 vcm bp5 200
Rbn5 vcm bn5 200
Rbp4 vcm bp4 200
Rbn4 vcm bn4 200
Rbp3 vcm bp3 200
Rbn3 vcm bn3 200
Rbp2 vcm bp2 200
Rbn2 vcm bn2 200
Rbp1 vcm bp1 200
Rbn1 vcm bn1 200
Rbp0 vcm bp0 200
Rbn0 vcm bn0 200

* comparator input held in reset, its schematic's input capacitance at tt
Ccomparator_p topp vss 86f
Ccomparator_n topn vss 86f

Xsample vinp vinn topp topn sample vdd vss tousar_sample
Xcdac topp topn bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0
+ vcm vss tousar_cdac

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(sample) v(topp) v(topn) v(inp_source) v(inn_source) v(bp8) v(bn8)
tran 1n 13.6u 0 5n
rusage trantime tranpoints
wrdata sample_hold.txt v(sample) v(topp) v(topn) v(inp_source) v(inn_source) v(bp8) v(bn8)
.endc
.end
