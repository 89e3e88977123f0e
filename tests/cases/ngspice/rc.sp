RC low-pass written with wrdata for the reader tests
vin in 0 dc 0 ac 1 sin(0 0.15 20meg)
r1 in out 1k
c1 out 0 1p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 50 1meg 10g
let vout = v(out)
wrdata rc_ac.txt vout
tran 250p 150n 50n
let vout = v(in)
linearize vout
wrdata rc_tone.txt vout
.endc
.end
