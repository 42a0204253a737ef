Tousar driver settling: group 8's P plate through the extracted driver on the extracted array

.option method=gear

* Group 8's P select moves its plate VCM -> VREF -> VCM -> VSS -> VCM, one
* move every tphase. Every other select stays low.
.param tstart = 300n
.param tphase = 1.3u
.param tedge = 0.1n
.param t1 = {tstart}
.param t2 = {tstart + tphase}
.param t3 = {tstart + 2 * tphase}
.param t4 = {tstart + 3 * tphase}

* supplies and references through their source impedances
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Vvref vref_source 0 {vref}
Rvref vref_source vref 50
Vvcm vcm_source 0 {vcm}
Rvcm vcm_source vcm 200

* selects with 0.1 ns edges, as fast as a kit flip-flop's
Vup up 0 pwl(0 0 {t1} 0 {t1 + tedge} {vdd} {t2} {vdd} {t2 + tedge} 0)
Vdn dn 0 pwl(0 0 {t3} 0 {t3 + tedge} {vdd} {t4} {vdd} {t4 + tedge} 0)
Vlow low 0 0

* Top plates reset to VCM until 200 ns by a kit switch, then left floating as
* in a conversion. The switch is a standard-Vt NMOS of 0.5 um length, so that
* its leakage hardly moves the floating plates at ff_hot (return_offset_lsb
* below shows how little).
Vreset reset 0 pwl(0 {vdd} 200n {vdd} {200n + tedge} 0)
Xresetp topp reset vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xresetn topn reset vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* array and every driver as in the core
Xcdac topp topn bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0
+ vcm vss tousar_cdac

XdriverP8 up dn bp8 vref vcm vdd vss tousar_driver
XdriverN8 low low bn8 vref vcm vdd vss tousar_driver
XdriverP7 low low bp7 vref vcm vdd vss tousar_driver
XdriverN7 low low bn7 vref vcm vdd vss tousar_driver
XdriverP6 low low bp6 vref vcm vdd vss tousar_driver
XdriverN6 low low bn6 vref vcm vdd vss tousar_driver
XdriverP5 low low bp5 vref vcm vdd vss tousar_driver
XdriverN5 low low bn5 vref vcm vdd vss tousar_driver
XdriverP4 low low bp4 vref vcm vdd vss tousar_driver
XdriverN4 low low bn4 vref vcm vdd vss tousar_driver
XdriverP3 low low bp3 vref vcm vdd vss tousar_driver
XdriverN3 low low bn3 vref vcm vdd vss tousar_driver
XdriverP2 low low bp2 vref vcm vdd vss tousar_driver
XdriverN2 low low bn2 vref vcm vdd vss tousar_driver
XdriverP1 low low bp1 vref vcm vdd vss tousar_driver
XdriverN1 low low bn1 vref vcm vdd vss tousar_driver
XdriverP0 low low bp0 vref vcm vdd vss tousar_driver
XdriverN0 low low bn0 vref vcm vdd vss tousar_driver

.control
set num_threads=1
save v(topp) v(topn) v(bp8)

let tend = 300e-9 + 4 * 1.3e-6
tran 0.5n $&tend 0 1n
rusage trantime tranpoints
let vdiff = v(topp) - v(topn)

* Each move is read 208 ns after a move to VREF or VSS and 833 ns after a
* return to VCM, and its settled value is read 1.3 us after the move, just
* before the next one.
let tphase = 1.3e-6
let t1 = 300e-9
let t2 = t1 + tphase
let t3 = t1 + 2 * tphase
let t4 = t1 + 3 * tphase
let before = t1 - 2e-9
let read1 = t1 + 208e-9
let read2 = t2 + 833e-9
let read3 = t3 + 208e-9
let read4 = t4 + 833e-9
let final1 = t2 - 2e-9
let final2 = t3 - 2e-9
let final3 = t4 - 2e-9
let final4 = t4 + tphase - 2e-9

meas tran vd_before find vdiff at=$&before
meas tran vd_read1 find vdiff at=$&read1
meas tran vd_final1 find vdiff at=$&final1
meas tran vd_read2 find vdiff at=$&read2
meas tran vd_final2 find vdiff at=$&final2
meas tran vd_read3 find vdiff at=$&read3
meas tran vd_final3 find vdiff at=$&final3
meas tran vd_read4 find vdiff at=$&read4
meas tran vd_final4 find vdiff at=$&final4

* One LSB is group 8's settled step to VREF on the differential top plates,
* over its 256 units. Only the P side moves, so this is half the converter's
* LSB and every error below is twice what it would be in converter LSB.
let lsb = abs(vd_final1 - vd_before) / 256
let error_vref = abs(vd_read1 - vd_final1) / lsb
let error_vcm_from_vref = abs(vd_read2 - vd_final2) / lsb
let error_vss = abs(vd_read3 - vd_final3) / lsb
let error_vcm_from_vss = abs(vd_read4 - vd_final4) / lsb
let step_vss = (vd_final3 - vd_final2) / lsb
let return_offset = (vd_final4 - vd_before) / lsb
let worst = error_vref
if error_vcm_from_vref > worst
  let worst = error_vcm_from_vref
end
if error_vss > worst
  let worst = error_vss
end
if error_vcm_from_vss > worst
  let worst = error_vcm_from_vss
end
let lsb_mv = lsb * 1000

* How far each move still is 10 ns and 50 ns after it, to show the bench
* resolves the settling that the reads above find finished
let early = 10e-9
let late = 50e-9
let probe1 = t1 + early
let probe2 = t1 + late
let probe3 = t3 + early
let probe4 = t3 + late
meas tran vd_probe1 find vdiff at=$&probe1
meas tran vd_probe2 find vdiff at=$&probe2
meas tran vd_probe3 find vdiff at=$&probe3
meas tran vd_probe4 find vdiff at=$&probe4
let vref_10ns = abs(vd_probe1 - vd_final1) / lsb
let vref_50ns = abs(vd_probe2 - vd_final1) / lsb
let vss_10ns = abs(vd_probe3 - vd_final3) / lsb
let vss_50ns = abs(vd_probe4 - vd_final3) / lsb
echo "error_vref_at_10ns_lsb = $&vref_10ns"
echo "error_vref_at_50ns_lsb = $&vref_50ns"
echo "error_vss_at_10ns_lsb = $&vss_10ns"
echo "error_vss_at_50ns_lsb = $&vss_50ns"

echo "lsb_mv = $&lsb_mv"
echo "step_vss_lsb = $&step_vss"
echo "return_offset_lsb = $&return_offset"
echo "error_vref_lsb = $&error_vref"
echo "error_vcm_from_vref_lsb = $&error_vcm_from_vref"
echo "error_vss_lsb = $&error_vss"
echo "error_vcm_from_vss_lsb = $&error_vcm_from_vss"
echo "error_lsb = $&worst"
.endc
.end
