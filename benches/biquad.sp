ambgmc biquad 3 quality factor at codes 0, 7 and 15

.include ../cells/ambgmc_sizes.spice
.include ../cells/ambgmc_ota.spice
.include ../cells/ambgmc_cmfb.spice
.include ../cells/ambgmc_bank.spice
.include ../cells/ambgmc_bias.spice
.include ../cells/ambgmc_gmloop.spice
.include ambgmc_nodeset_bias.spice
.include ../cells/ambgmc_biquad3.spice

* supply
vdd vdd 0 {vdd}

* bias
rrext rext 0 2k
cpad rext 0 2p
xbias vcm vtop vbot vref nbias pbias ncas pcas ibias vdd 0 ambgmc_bias
xloop rext vcm vtop vbot vref nbias nbias pbias ncas pcas ibias vdd 0 ambgmc_gmloop

* source at vcm, 50 ohm per side
vsig sig 0 dc 0 ac 1
esrcp srcp 0 poly(2) vcm 0 sig 0 0 1 0.5
esrcn srcn 0 poly(2) vcm 0 sig 0 0 1 -0.5
rsrcp srcp inp 50
rsrcn srcn inn 50

* Each code pin is pulled through 1 kohm to vdd or vss by one bit of code,
* with 1 Tohm on the open side. Keep the pins on plain resistors, because
* separate sources on them sent the ss_cold operating point to a transient op.
.param code=7
.param bit0={code - 2*floor(code/2)}
.param bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4) - 2*floor(code/8)}
.param bit3={floor(code/8) - 2*floor(code/16)}
rcodeup0 code0 vdd {1k + 1T*(1 - bit0)}
rcodeup1 code1 vdd {1k + 1T*(1 - bit1)}
rcodeup2 code2 vdd {1k + 1T*(1 - bit2)}
rcodeup3 code3 vdd {1k + 1T*(1 - bit3)}
rcodedown0 code0 0 {1k + 1T*bit0}
rcodedown1 code1 0 {1k + 1T*bit1}
rcodedown2 code2 0 {1k + 1T*bit2}
rcodedown3 code3 0 {1k + 1T*bit3}

* biquad 3 alone
xdut inp inn b3p b3n code0 code1 code2 code3 vcm nbias pbias ncas pcas cmfba cmfba cmfbb cmfbb vdd 0 ambgmc_biquad3

* I2V into its gm load and the sampler
xi2v b3p b3n outp outn cmfbo nbias pbias ncas pcas vdd 0 ambgmc_ota k=2
xload outn outp outp outn cmfbo nbias pbias ncas pcas vdd 0 ambgmc_ota k=2
xcmo outp outn vcm cmfbo nbias pcas vdd 0 ambgmc_cmfb n=5
cloadp outp 0 150f
cloadn outn 0 150f

* Hint the signal nodes, the cmfb lines and the banks' sd nodes, because
* without them the ss_cold operating point settled with node A at 1.44 V and
* Q read 0.15. The node and line hints are those of the gmloop bench, and
* each sd node sits at the level that its bit drives.
.param node_hint={0.4*vdd+0.384}
.param line_hint={vdd-0.574+0.00144*tnode+1.064*sw_vth0_sky130_fd_pr__pfet_01v8_lvt}
.nodeset v(xdut.ap)={node_hint} v(xdut.an)={node_hint} v(b3p)={node_hint} v(b3n)={node_hint}
.nodeset v(outp)={node_hint} v(outn)={node_hint}
.nodeset v(cmfba)={line_hint} v(cmfbb)={line_hint} v(cmfbo)={line_hint}
.nodeset v(xdut.xba.sd0)={vdd*(1 - bit0)} v(xdut.xba.sd1)={vdd*(1 - bit1)} v(xdut.xba.sd2)={vdd*(1 - bit2)} v(xdut.xba.sd3)={vdd*(1 - bit3)}
.nodeset v(xdut.xbb.sd0)={vdd*(1 - bit0)} v(xdut.xbb.sd1)={vdd*(1 - bit1)} v(xdut.xbb.sd2)={vdd*(1 - bit2)} v(xdut.xbb.sd3)={vdd*(1 - bit3)}

.control
set num_threads=1

* refer the operating point hints to this run's temperature
alterparam tnode = $temp

* Sweep code 7 last, because the plain figures below are read from it.
foreach setting 0 15 7
  alterparam code = $setting
  reset
  echo "biquad: ac sweep at code $setting"
  ac dec 200 1meg 3g

  * Read Q as the gain at the -90 degree phase point over the DC gain,
  * which holds exactly for a second-order low-pass section.
  let h = v(b3p) - v(b3n)
  let mag = abs(h)
  let phase = cph(h) - cph(h)[0]
  meas ac f90_code{$setting} when phase=-1.5707963
  meas ac mag90_code{$setting} find mag at=f90_code{$setting}
  let q = mag90_code{$setting}/mag[0]
  set q_code{$setting} = "$&q"
end

* code 7 figures
let dc_gain = mag[0]
let f90_mhz = f90_code7/1e6
print dc_gain f90_mhz q
echo "q_code0 = $q_code0"
echo "q_code15 = $q_code15"
.endc
.end
