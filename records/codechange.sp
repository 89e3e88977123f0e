ambgmc code change while running
.include ../benches/ambgmc_fixture.spice

* no signal
vsigp sigp 0 dc 0
vsign sign 0 dc 0

.control
set num_threads=1

* refer the operating point hints to this run's temperature
alterparam tnode = $temp
reset

set wr_singlescale
set wr_vecnames

* change the code from 0 to 15 at 10 ns
alter @vcode0[pulse] = [ 0 $&vddv 10n 50p 50p 400n 800n ]
alter @vcode1[pulse] = [ 0 $&vddv 10n 50p 50p 400n 800n ]
alter @vcode2[pulse] = [ 0 $&vddv 10n 50p 50p 400n 800n ]
alter @vcode3[pulse] = [ 0 $&vddv 10n 50p 50p 400n 800n ]
tran 10p 150n 0 25p
let vocm = (v(outp) + v(outn)) / 2
let vout = v(outp) - v(outn)
wrdata codechange.txt vocm
wrdata codechange_differential.txt vout
echo 10e-9 > codechange_time.txt
.endc
.end
