ambgmc distortion at 300 mVpp differential output
.include ambgmc_fixture.spice

.param code=-1
.csparam codep={code}

* 20 MHz tone, amplitude set from the output's own fundamental
vamp amp 0 dc 0
vsigp sigp tonep dc 0
vsign sign tonen dc 0
btonep tonep 0 v=v(amp)*sin(2*pi*20e6*time)
btonen tonen 0 v=-v(amp)*sin(2*pi*20e6*time)

.control
set num_threads=1

* refer the operating point hints to this run's temperature
alterparam tnode = $temp
reset

set wr_singlescale
set wr_vecnames

* codes 0, 7 and 15 unless one is given
if codep < 0
  set codes = ( 00 07 15 )
else
  set codes = "$&codep"
end
echo $&codep > thd_declared_code.txt

foreach code $codes
  setplot const
  alterparam ncode = $code
  reset

  * start from unity gain and rescale once from the kept fundamental
  * The chain compresses at full swing, so the tone is set from the output and
  * not from an AC gain. This first record only sets the tone and can take 200 ps steps.
  let amplitude = 0.075
  alter vamp dc = $&amplitude
  tran 200p 100n 50n 200p
  linearize v(outp) v(outn)
  let vout = v(outp) - v(outn)
  let last = length(vout) - 2
  let phase = 2 * pi * 20e6 * time
  let inphase = mean(vout[0,last] * sin(phase[0,last]))
  let quadrature = mean(vout[0,last] * cos(phase[0,last]))
  let first_pp = 4 * sqrt(inphase^2 + quadrature^2)
  let const.amplitude = const.amplitude * 0.3 / first_pp
  echo "code $code first record $&first_pp Vpp"
  destroy all

  * record one settled and one kept period at the rescaled tone
  setplot const
  alter vamp dc = $&amplitude
  tran 25p 100n 50n 50p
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
