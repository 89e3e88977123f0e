ambgmc eye at 155 and 270 Mb/s
.include ambgmc_fixture.spice

* PRBS7 sources of 143 bits (16 lead-in bits, then one whole period of 127,
* which holds every run of up to 7 equal bits), 300 mVpp differential,
* picked by vselect
.param vincm=0 vamp=0.15
.subckt prbs155 sigp sign
.include prbs7_155.inc
.ends prbs155
.subckt prbs270 sigp sign
.include prbs7_270.inc
.ends prbs270
xprbs155 p155 n155 prbs155
xprbs270 p270 n270 prbs270
vselect select 0 dc 0
venable enable 0 dc 0
vsigp sigp datap dc 0 ac 0.5
vsign sign datan dc 0 ac -0.5
bdatap datap 0 v=v(enable)*(v(p155)*(1-v(select))+v(p270)*v(select))
bdatan datan 0 v=v(enable)*(v(n155)*(1-v(select))+v(n270)*v(select))

.control
set num_threads=1

* refer the operating point hints to this run's temperature
alterparam tnode = $temp
reset
set wr_singlescale
set wr_vecnames

* find the codes nearest 0.7 times each bit rate
* The pattern stays off during the sweeps, because its first level holds the
* input at -150 mV and the compressed cells then read low cut-offs.
let best155 = 1e30
let best270 = 1e30
let code155 = -1
let code270 = -1
let error155 = 0
let error270 = 0
foreach code 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
  setplot const
  alterparam ncode = $code
  reset
  ac dec 40 10meg 1g
  let vdbout = db(v(outp) - v(outn))
  let target = vdbout[0] - 3
  meas ac fc when vdbout=$&target fall=1
  let const.error155 = abs(fc - 0.7 * 155.52e6)
  let const.error270 = abs(fc - 0.7 * 270e6)
  if const.error155 < const.best155
    let const.best155 = const.error155
    let const.code155 = $code
  end
  if const.error270 < const.best270
    let const.best270 = const.error270
    let const.code270 = $code
  end
  destroy all
end
setplot const
echo "eye_code_155 = $&code155"
echo "eye_code_270 = $&code270"

* run each rate at its code
foreach rate 155 270
  setplot const
  if $rate eq 155
    let code = code155
    let bitperiod = 1 / 155.52e6
    let select = 0
  else
    let code = code270
    let bitperiod = 1 / 270e6
    let select = 1
  end
  alterparam ncode = $&code
  reset
  alter venable dc = 1
  alter vselect dc = $&select
  let tstop = 143 * bitperiod
  tran 20p $&tstop 0 100p
  let vout = v(outp) - v(outn)
  set name = "eye_$rate"
  wrdata {$name}.txt vout
  echo "rate $rate run"
  destroy all
end

* measure after the 16 lead-in bits of each record
echo 1.0288e-7 5.9259e-8 > eye_start.txt
.endc
.end
