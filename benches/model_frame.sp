* Frames of the model's block runs: timing, supplies and SAMPLE as the sequencer drives them

.param tclk = {1 / 2.4e6}
.param tfirst = {tclk / 2}
.param tframe = {12 * tclk}
.param tdq = 0.35n
.param tedge = 0.2n

* supplies and references through their source impedances
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Vvref vref_source 0 {vref}
Rvref vref_source vref 50
Vvcm vcm_source 0 {vcm}
Rvcm vcm_source vcm 200

* SAMPLE as its register drives it, high from R0 to R2 of each frame
Vsample sample_source 0 pulse({vdd} 0 {tfirst + 2 * tclk + tdq} {tedge} {tedge} {10 * tclk - tedge} {tframe})
Rsample sample_source sample 50
