ambgmc unit transconductor on its node

.include ../cells/ambgmc_sizes.spice
.include ../cells/ambgmc_bias.spice
.include ../cells/ambgmc_gmloop.spice
.include ambgmc_nodeset_bias.spice
.include ../cells/ambgmc_ota.spice
.include ../cells/ambgmc_cmfb.spice

* supply and bias, rext with its pad
vdd vdd 0 {vdd}
rext rext 0 2k
cpad rext 0 2p
xbias vcm vtop vbot vref nbias pbias ncas pcas ibias vdd 0 ambgmc_bias
xloop rext vcm vtop vbot vref nbias nbias pbias ncas pcas ibias vdd 0 ambgmc_gmloop

* input drive around vcm, offset sets the input common mode
vdiff vdiff 0 dc 0 ac 1 sin(0 0.15 20meg)
voff voff 0 dc 0
ecm incm 0 poly(2) vcm 0 voff 0 0 1 1
einp drivep incm vdiff 0 0.5
einn driven incm vdiff 0 -0.5
vsenseinp drivep inp dc 0
vsenseinn driven inn dc 0

* unit cell, outputs held at vcm plus a differential test voltage
xdut inp inn outp outn cmfb nbias pbias ncas pcas vdd 0 ambgmc_ota k=1
xcm holdp holdn vcm cmfb nbias pcas vdd 0 ambgmc_cmfb n=1
vout vout 0 dc 0 ac 0
eholdp holdp 0 poly(2) vcm 0 vout 0 0 1 0.5
eholdn holdn 0 poly(2) vcm 0 vout 0 0 1 -0.5
vsensep holdp outp dc 0
vsensen holdn outn dc 0

* node B of a biquad: forward output, feedback and next-stage inputs, own CMFB
xfw vcm vcm bp bn cmfbb nbias pbias ncas pcas vdd 0 ambgmc_ota k=1
xfb bp bn fbp fbn cmfbfb nbias pbias ncas pcas vdd 0 ambgmc_ota k=1
xnext bp bn nxp nxn cmfbnx nbias pbias ncas pcas vdd 0 ambgmc_ota k=1
xcmb bp bn vcm cmfbb nbias pcas vdd 0 ambgmc_cmfb n=2
xcmfb fbp fbn vcm cmfbfb nbias pcas vdd 0 ambgmc_cmfb n=1
xcmnx nxp nxn vcm cmfbnx nbias pcas vdd 0 ambgmc_cmfb n=1
efbp fbp 0 vcm 0 1
efbn fbn 0 vcm 0 1
enxp nxp 0 vcm 0 1
enxn nxn 0 vcm 0 1

* differential test current into node B, whose CMFB keeps its common mode
inode bn bp dc 0 ac 0

* damping ratios of the three biquads and the I2V's gm load, for the gain budget
.csparam gain_weight={kq1+kq2+kq3+2}

.control
set num_threads=1

* refer the operating point hints to this run's temperature
alterparam tnode = $temp
reset
echo "cell: operating point"
op
let pcas_v = v(pcas)
set pcas_v = "$&pcas_v"
let vth_cmfb = @m.xcm.xa2.msky130_fd_pr__nfet_01v8_lvt[vth]
let cmfb_margin_mv = 1000*(v(cmfb) - (v(vcm) - vth_cmfb + 0.1))
set cmfb_margin_mv = "$&cmfb_margin_mv"

let itail_ua = 1e6*(@m.xdut.xt1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xt2.msky130_fd_pr__nfet_01v8[id])
set itail_ua = "$&itail_ua"

* headroom of every device of the cell
* The degeneration pair xk1, xk2 works in triode by design and is left out.
let sat_margin_mv = 1
foreach device xm1 xm2 xc1 xc2
  let margin = abs(@m.xdut.{$device}.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  if margin < sat_margin_mv
    let sat_margin_mv = margin
  end
end
foreach device xt1 xt2
  let margin = abs(@m.xdut.{$device}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.{$device}.msky130_fd_pr__nfet_01v8[vdsat])
  if margin < sat_margin_mv
    let sat_margin_mv = margin
  end
end
foreach device xl1 xl2 xl3 xl4 xq1 xq2 xb1 xb2 xbq1 xbq2
  let margin = abs(@m.xdut.{$device}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  if margin < sat_margin_mv
    let sat_margin_mv = margin
  end
end
let sat_margin_mv = 1000*sat_margin_mv
set sat_margin_mv = "$&sat_margin_mv"

echo "cell: transconductance and phase"
ac lin 3 1k 420meg
let gm = i(vsensen) - i(vsensep)
let gm_ms = 1000*real(gm[0])
set gm_ms = "$&gm_ms"
let phase_deg = -180/pi*(cph(gm)[2] - cph(gm)[0])
set phase_deg = "$&phase_deg"

* a0 is Gm over the differential output conductance of node B, the lossless
* integrator of a biquad, so it sets the DC gain error of about 1/(Q a0)
echo "cell: output conductance of node B"
alter vdiff acmag=0
alter inode acmag=1
ac lin 1 1k 1k
let gout = real(2/(v(bp) - v(bn)))
let a0 = $gm_ms/1000/gout
set a0 = "$&a0"

* Each biquad loses about k/A0 of its DC gain, and the I2V 2/A0.
let gain_budget = gain_weight/$a0
set gain_budget = "$&gain_budget"
alter inode acmag=0

echo "cell: output capacitance at 300 MHz"
alter vout acmag=1
ac lin 1 300meg 300meg
let cout_ff = 1e15*imag(i(vsensep) - i(vsensen))/(2*pi*300e6)
set cout_ff = "$&cout_ff"
alter vout acmag=0
alter vdiff acmag=1

* The Gm loop holds its replica at 100 mV differential, so its Gm is the
* chord over +/- 50 mV on each input.
echo "cell: large-signal Gm at 100 mV differential"
alter vdiff dc=0.1
op
let iplus = i(vsensen) - i(vsensep)
set iplus = "$&iplus"
alter vdiff dc=-0.1
op
let iminus = i(vsensen) - i(vsensep)
let gm_large_err_pct = 100*(($iplus - iminus)/0.2/($gm_ms/1000) - 1)
set gm_large_err_pct = "$&gm_large_err_pct"
alter vdiff dc=0

echo "cell: input common mode 0.1 V low and high"
alter voff dc=-0.1
ac lin 1 1k 1k
let gm_lowcm_ms = 1000*real(i(vsensen) - i(vsensep))
set gm_lowcm_ms = "$&gm_lowcm_ms"
alter voff dc=0.1
ac lin 1 1k 1k
let gm_highcm_ms = 1000*real(i(vsensen) - i(vsensep))
set gm_highcm_ms = "$&gm_highcm_ms"
alter voff dc=0

echo "cell: 20 MHz transient, 150 mV peak differential"
save i(vsensep) i(vsensen)
tran 50p 150n 50n 50p
linearize
let iout = i(vsensen) - i(vsensep)
let npts = length(iout) - 1
let tw = time[0,npts-1] - time[0]
let yw = iout[0,npts-1]
let w1 = 2*pi*20e6
let h1 = sqrt(mean(yw*sin(w1*tw))^2 + mean(yw*cos(w1*tw))^2)
let h3 = sqrt(mean(yw*sin(3*w1*tw))^2 + mean(yw*cos(3*w1*tw))^2)
let hd3_db = 20*log10(h3/h1)
set hd3_db = "$&hd3_db"

* Run the drift last, because it leaves the supply and temperature changed.
* The loop variable is not named temp, which is taken by ngspice.
echo "cell: transconductance at -40, 27 and 125 C, 1.8 V"
alterparam vdd = 1.8
save i(vsenseinp) i(vsenseinn)
set gm_high = 0
set gm_low = 1
foreach celsius -40 27 125

  * move the operating point hints with the supply and temperature
  alterparam tnode = $celsius
  reset
  option temp=$celsius
  ac lin 1 1k 1k
  let gm_at = real(i(vsensen) - i(vsensep))
  set gm_at = "$&gm_at"
  if $gm_at > $gm_high
    set gm_high = $gm_at
  end
  if $gm_at < $gm_low
    set gm_low = $gm_at
  end
  if $celsius = 27
    set gm_room = $gm_at
  end
  echo "cell: Gm at $celsius C is $gm_at S"

  * headroom and capacitance at the two ends
  if $celsius = 27
    continue
  end
  if $celsius < 0
    set end = cold
  else
    set end = hot
  end
  echo "cell: headroom and capacitance at $celsius C"
  op
  let cascode_at = 1
  foreach device xc1 xc2
    let margin = abs(@m.xdut.{$device}.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat])
    if margin < cascode_at
      let cascode_at = margin
    end
  end
  let cascode_at = 1000*cascode_at
  set cascode_margin_{$end}_mv = "$&cascode_at"
  let pair_at = 1
  foreach device xm1 xm2
    let margin = abs(@m.xdut.{$device}.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat])
    if margin < pair_at
      let pair_at = margin
    end
  end
  let pair_at = 1000*pair_at
  set pair_margin_{$end}_mv = "$&pair_at"

  * input, then output, capacitance at 300 MHz
  ac lin 1 300meg 300meg
  let cin_at = 1e15*imag(i(vsenseinp) - i(vsenseinn))/(2*pi*300e6)
  set cin_{$end}_ff = "$&cin_at"
  alter vdiff acmag=0
  alter vout acmag=1
  ac lin 1 300meg 300meg
  let cout_at = 1e15*imag(i(vsensep) - i(vsensen))/(2*pi*300e6)
  set cout_{$end}_ff = "$&cout_at"
  alter vout acmag=0
  alter vdiff acmag=1
end
let gm_drift_pct = 100*($gm_high - $gm_low)/$gm_room
set gm_drift_pct = "$&gm_drift_pct"
let cascode_margin_swing_mv = abs($cascode_margin_hot_mv - $cascode_margin_cold_mv)
set cascode_margin_swing_mv = "$&cascode_margin_swing_mv"
let cin_drift_ff = abs($cin_hot_ff - $cin_cold_ff)
set cin_drift_ff = "$&cin_drift_ff"
let cout_drift_ff = abs($cout_hot_ff - $cout_cold_ff)
set cout_drift_ff = "$&cout_drift_ff"

echo "gm_ms = $gm_ms"
echo "a0 = $a0"
echo "gain_budget = $gain_budget"
echo "hd3_db = $hd3_db"
echo "phase_deg = $phase_deg"
echo "sat_margin_mv = $sat_margin_mv"
echo "pcas_v = $pcas_v"
echo "cmfb_margin_mv = $cmfb_margin_mv"
echo "gm_lowcm_ms = $gm_lowcm_ms"
echo "gm_highcm_ms = $gm_highcm_ms"
echo "cout_ff = $cout_ff"
echo "gm_drift_pct = $gm_drift_pct"
echo "gm_large_err_pct = $gm_large_err_pct"
echo "itail_ua = $itail_ua"
echo "cascode_margin_cold_mv = $cascode_margin_cold_mv"
echo "cascode_margin_hot_mv = $cascode_margin_hot_mv"
echo "cascode_margin_swing_mv = $cascode_margin_swing_mv"
echo "pair_margin_cold_mv = $pair_margin_cold_mv"
echo "pair_margin_hot_mv = $pair_margin_hot_mv"
echo "cin_cold_ff = $cin_cold_ff"
echo "cin_hot_ff = $cin_hot_ff"
echo "cin_drift_ff = $cin_drift_ff"
echo "cout_cold_ff = $cout_cold_ff"
echo "cout_hot_ff = $cout_hot_ff"
echo "cout_drift_ff = $cout_drift_ff"
.endc
.end
