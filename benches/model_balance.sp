Tousar model block run: array, sampling gate, drivers and comparator, each frame with its ideal code's decisions

.include benches/model_frame.sp

* The inputs (Vinp, Vinn) and the decisions (up0 to up8, dn0 to dn8) change
* from frame to frame, so model/blocks.py writes them, with the frame count
* as the parameter frames.

* inputs, 100 ohm a side
Rinp inp_source vinp 100
Rinn inn_source vinn 100

.include benches/model_decisions.sp

.tran 1n {tfirst + frames * tframe} 0 20n

.option method=gear klu bypass=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xanalog.topp) v(xanalog.topn)
run
rusage trantime tranpoints
wrdata balance.txt v(xanalog.topp) v(xanalog.topn)
.endc
.end
