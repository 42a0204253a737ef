# Design failures

Each entry is a failure met while designing, with its cause and the fix.

## Comparator metastable at the start of a bench
A scratch deck started with the clock low, and the operating point left the StrongARM balanced and undecided. Every comparator bench now starts with CLKC high, in reset.

## SR latch loaded the StrongARM unevenly
OA and OB first drove the inner PMOS of each NOR gate, whose gate load depends on the latch's state. A 1 mV input was then decided the way of the previous decision at tt. OA and OB now drive the PMOS next to VDD, whose terminals sit at VDD in either state.

## Comparator too slow at ss_cold
An input pair with W/L of 6.7 decided 0.23 mV in 144 ns at ss_cold, against 150 ns. The pair's W/L went to 29 and the cross-coupled NMOS to LVT, and the decision now takes 92 ns.

## Comparator offset sigma above 3 mV
A 9 um² pair with 1 um² cross-coupled PMOS gave a sample sigma of 3.47 mV over 30 seeds. The kit's 5.86 mV·um is one device's sigma, not the pair's, so the pair went to 11.2 um² and the PMOS to 2 um², which gives 3.04 mV.

## Noise bench bias missed at ff_hot
The NMOS sink that holds the integrating nodes was too weak at ff_hot, missed the bias by about 1 V, and the run still printed a figure. The sink is stronger, and the run is voided if the bias misses by more than 1 mV.

## Bench devices counted as comparator noise
The sinks and resistors of the noise bench carried 23 to 80% of the total output noise. Their per-device totals are now subtracted, and two different sinks give the same comparator figure within 1%.
