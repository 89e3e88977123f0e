ambgmc unit transconductor on its node

.include ../cells/ambgmc_sizes.spice
.include ../cells/ambgmc_bias.spice
.include ../cells/ambgmc_ota.spice
.include ../cells/ambgmc_cmfb.spice

* supply and bias, rext with its pad
vdd vdd 0 {vdd}
rext rext 0 2k
cpad rext 0 2p
xbias rext vcm nbias pbias ncas pcas vdd 0 ambgmc_bias

* input drive around vcm, offset sets the input common mode
vdiff vdiff 0 dc 0 ac 1 sin(0 0.15 20meg)
voff voff 0 dc 0
ecm incm 0 poly(2) vcm 0 voff 0 0 1 1
einp inp incm vdiff 0 0.5
einn inn incm vdiff 0 -0.5

* unit cell with outputs held at vcm
xdut inp inn outp outn cmfb nbias pbias ncas pcas vdd 0 ambgmc_ota k=1
xcm holdp holdn vcm cmfb nbias vdd 0 ambgmc_cmfb n=1
eholdp holdp 0 vcm 0 1
eholdn holdn 0 vcm 0 1
vsensep holdp outp dc 0
vsensen holdn outn dc 0

* node A of biquad 1 for its output conductance, inputs at vcm
xv2i vcm vcm ap an cmfba nbias pbias ncas pcas vdd 0 ambgmc_ota k=1
xfb vcm vcm ap an cmfba nbias pbias ncas pcas vdd 0 ambgmc_ota k=1
xq vcm vcm ap an cmfba nbias pbias ncas pcas vdd 0 ambgmc_ota k={kq1}
xcma holdap holdan vcm cmfba nbias vdd 0 ambgmc_cmfb n={2+kq1}
vnode vnode 0 dc 0 ac 0
eholdap holdap 0 poly(2) vcm 0 vnode 0 0 1 0.5
eholdan holdan 0 poly(2) vcm 0 vnode 0 0 1 -0.5
vsenseap holdap ap dc 0
vsensean holdan an dc 0

.control
set num_threads=1
echo "cell: operating point"
op
let vcm_op = v(vcm)
let pcas_v = v(pcas)
set pcas_v = "$&pcas_v"
let vth_cmfb = @m.xcm.xa2.msky130_fd_pr__nfet_01v8_lvt[vth]
let cmfb_margin_mv = 1000*(v(cmfb) - (v(vcm) - vth_cmfb + 0.1))
set cmfb_margin_mv = "$&cmfb_margin_mv"

* headroom of every device of the cell
let sat_margin_mv = 1
let margin = abs(@m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
if margin < sat_margin_mv
  let sat_margin_mv = margin
end
let margin = abs(@m.xdut.xm2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
if margin < sat_margin_mv
  let sat_margin_mv = margin
end
let margin = abs(@m.xdut.xa1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xa1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
if margin < sat_margin_mv
  let sat_margin_mv = margin
end
let margin = abs(@m.xdut.xa2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xa2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
if margin < sat_margin_mv
  let sat_margin_mv = margin
end
let margin = abs(@m.xdut.xc1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xc1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
if margin < sat_margin_mv
  let sat_margin_mv = margin
end
let margin = abs(@m.xdut.xc2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xc2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
if margin < sat_margin_mv
  let sat_margin_mv = margin
end
let margin = abs(@m.xdut.xt1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xt1.msky130_fd_pr__nfet_01v8[vdsat])
if margin < sat_margin_mv
  let sat_margin_mv = margin
end
let margin = abs(@m.xdut.xt2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xt2.msky130_fd_pr__nfet_01v8[vdsat])
if margin < sat_margin_mv
  let sat_margin_mv = margin
end
let margin = abs(@m.xdut.xl1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xl1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if margin < sat_margin_mv
  let sat_margin_mv = margin
end
let margin = abs(@m.xdut.xl2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xl2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if margin < sat_margin_mv
  let sat_margin_mv = margin
end
let margin = abs(@m.xdut.xl3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xl3.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if margin < sat_margin_mv
  let sat_margin_mv = margin
end
let margin = abs(@m.xdut.xl4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xl4.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if margin < sat_margin_mv
  let sat_margin_mv = margin
end
let margin = abs(@m.xdut.xq1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xq1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if margin < sat_margin_mv
  let sat_margin_mv = margin
end
let margin = abs(@m.xdut.xq2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xq2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if margin < sat_margin_mv
  let sat_margin_mv = margin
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

echo "cell: output conductance of node A, biquad 1"
alter vdiff acmag=0
alter vnode acmag=1
ac lin 1 1k 1k
let gout = real(i(vsenseap) - i(vsensean))
let a0 = $gm_ms/1000/gout
set a0 = "$&a0"
alter vnode acmag=0
alter vdiff acmag=1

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

echo "gm_ms = $gm_ms"
echo "a0 = $a0"
echo "hd3_db = $hd3_db"
echo "phase_deg = $phase_deg"
echo "sat_margin_mv = $sat_margin_mv"
echo "pcas_v = $pcas_v"
echo "cmfb_margin_mv = $cmfb_margin_mv"
echo "gm_lowcm_ms = $gm_lowcm_ms"
echo "gm_highcm_ms = $gm_highcm_ms"
.endc
.end
