ambgmc step response
.include ambgmc_fixture.spice

* differential step of height amp from level base, 50 ps edge at 5 ns
vstep amp 0 dc 0
vbase base 0 dc 0
vsigp sigp stepp dc 0 ac 0.5
vsign sign stepn dc 0 ac -0.5
bstepp stepp 0 v=(v(base)+v(amp)*min(max((time-5n)/50p, 0), 1))/2
bstepn stepn 0 v=-(v(base)+v(amp)*min(max((time-5n)/50p, 0), 1))/2

.control
set num_threads=1

* refer the operating point hints to this run's temperature
alterparam tnode = $temp
reset

set wr_singlescale
set wr_vecnames

* find the code nearest 150 MHz
let best = 1e30
let bestcode = -1
let error = 0
foreach code 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
  setplot const
  alterparam ncode = $code
  reset
  ac dec 40 10meg 1g
  let vdbout = db(v(outp) - v(outn))
  let target = vdbout[0] - 3
  meas ac fc when vdbout=$&target fall=1
  let const.error = abs(fc - 150e6)
  if const.error < const.best
    let const.best = const.error
    let const.bestcode = $code
  end
  destroy all
end
setplot const
echo "step_code = $&bestcode"

* step at that code
alterparam ncode = $&bestcode
reset
alter vstep dc = 0.3
tran 10p 100n 0 20p
let vout = v(outp) - v(outn)
wrdata step.txt vout
echo 5e-9 > step_time.txt
destroy all

* step from -150 to +150 mV, the full swing of a 300 mVpp input
* The step above holds the input at twice its nominal peak, where the cells
* compress at the cold corners, so this one gives the in-range settling.
setplot const
alter vbase dc = -0.15
tran 10p 50n 0 20p
let vout = v(outp) - v(outn)
wrdata step_centered.txt vout
.endc
.end
