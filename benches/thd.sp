ambgmc distortion at 300 mVpp differential output
.include ambgmc_fixture.spice

.param code=-1
.csparam codep={code}

* 20 MHz tone, amplitude set from the deck's own gain at 20 MHz
vamp amp 0 dc 0
vsigp sigp tonep dc 0 ac 0.5
vsign sign tonen dc 0 ac -0.5
btonep tonep 0 v=v(amp)*sin(2*pi*20e6*time)
btonen tonen 0 v=-v(amp)*sin(2*pi*20e6*time)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* codes 0, 7 and 15 unless one is given
if codep < 0
  set codes = ( 00 07 15 )
else
  set codes = "$&codep"
end

let amplitude = 0
foreach code $codes
  setplot const
  let bit0 = ($code % 2) * vddv
  let bit1 = (floor($code / 2) % 2) * vddv
  let bit2 = (floor($code / 4) % 2) * vddv
  let bit3 = (floor($code / 8) % 2) * vddv
  alter vcode0 dc = $&bit0
  alter vcode1 dc = $&bit1
  alter vcode2 dc = $&bit2
  alter vcode3 dc = $&bit3
  alter vamp dc = 0

  * scale the input for 150 mV peak differential output
  ac lin 1 20meg 20meg
  let gain = mag(v(outp) - v(outn))
  let const.amplitude = 0.075 / gain
  setplot const
  alter vamp dc = $&amplitude

  * settle three periods, keep two
  tran 25p 250n 150n 50p
  linearize v(outp) v(outn)
  let vout = v(outp) - v(outn)
  if $code < 10
    set name = "thd_c0$code"
  else
    set name = "thd_c$code"
  end
  wrdata {$name}.txt vout
  echo "code $code run"
  destroy all
end
.endc
.end
