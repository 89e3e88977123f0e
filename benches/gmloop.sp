ambgmc Gm reference loop, Tian's method on nbias
.include ../cells/ambgmc.spice

.csparam vddv={vdd}

* supply, rext with its pad
vdd vdd 0 {vdd}
rrext rext 0 2k
cpad rext 0 2p

* bias and loop, opened between the error amplifier (x) and nbias (y)
xbias vcm vtop vbot vref y pbias ncas pcas ibias vdd 0 ambgmc_bias
xloop rext vcm vtop vbot vref x y pbias ncas pcas ibias vdd 0 ambgmc_gmloop
vt y x dc 0 ac 0
it 0 x dc 0 ac 0

* whole signal path on the line at code 7, source at vcm through 50 ohm
bsrc src 0 v=v(vcm)
rsrcp src inp 50
rsrcn src inn 50
vhigh high 0 {vdd}
rcode0 high code0 1k
rcode1 high code1 1k
rcode2 high code2 1k
rcode3 0 code3 1k
xchain inp inn outp outn code0 code1 code2 code3 vcm y pbias ncas pcas vdd 0 ambgmc_chain
cloadp outp 0 150f
cloadn outn 0 150f

* probe cell on the line, outputs held at vcm, for the Gm that the loop sets
vdiff vdiff 0 dc 0 ac 0
eprobep probep vcm vdiff 0 0.5
eproben proben vcm vdiff 0 -0.5
xprobe probep proben heldp heldn cmfbprobe y pbias ncas pcas vdd 0 ambgmc_ota k=1
xcmprobe holdp holdn vcm cmfbprobe y vdd 0 ambgmc_cmfb n=1
eholdp holdp 0 vcm 0 1
eholdn holdn 0 vcm 0 1
vsensep holdp heldp dc 0
vsensen holdn heldn dc 0

.control
set num_threads=1
echo "gmloop: operating point"
op
let rext_ua = 1e6*v(rext)/2k
echo "gmloop: rext current $&rext_ua uA"
let vcm_v = v(vcm)
set vcm_v = "$&vcm_v"

* output margin of the error amplifier to each rail
let ea_low_margin_mv = 1000*(v(x) - v(xloop.nc8) - @m.xloop.xe8c.msky130_fd_pr__nfet_01v8[vdsat])
let ea_high_margin_mv = 1000*(v(xloop.pc5) - v(x) - abs(@m.xloop.xe5c.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
set ea_low_margin_mv = "$&ea_low_margin_mv"
set ea_high_margin_mv = "$&ea_high_margin_mv"

echo "gmloop: Gm of a unit cell on the loop's nbias"
alter vdiff acmag=1
ac lin 1 1k 1k
let gm_ms = 1000*real(i(vsensen) - i(vsensep))
set gm_ms = "$&gm_ms"
alter vdiff acmag=0

* Tian's method: Tv from voltage injection, Ti from current injection,
* T = (Tv Ti - 1)/(Tv + Ti + 2)
echo "gmloop: loop gain"
alter vt acmag=1
ac dec 20 10 10g
let tv = -v(x)/v(y)
set tvplot = $curplot
alter vt acmag=0
alter it acmag=1
ac dec 20 10 10g
alter it acmag=0
let forward = -i(vt)
let ti = (1 - forward)/forward
let tvi = {$tvplot}.tv
let loopgain = (tvi*ti - 1)/(tvi + ti + 2)
let gain_db = db(loopgain)
let phase = 180/pi*cph(loopgain)
let dc_gain = real(loopgain[0])
if dc_gain < 1
  echo "gmloop: no negative-feedback gain at low frequency"
  let no_figure = undefined_vector_stops_run
end
meas ac crossover_hz when gain_db=0 fall=1
meas ac crossover_phase_deg find phase at=crossover_hz
let pm = 180 + crossover_phase_deg - 180/pi*cph(loopgain)[0]
let ugf_khz = crossover_hz/1e3
let dc_gain_db = db(dc_gain)

* target 2.4/(2 rext) with 2 kohm
let gm_error_pct = 100*($gm_ms/1.2 - 1)
echo "phase_margin_deg = $&pm"
echo "crossover_khz = $&ugf_khz"
echo "loop_gain_db = $&dc_gain_db"
echo "gm_ms = $gm_ms"
echo "gm_error_pct = $&gm_error_pct"
echo "ea_low_margin_mv = $ea_low_margin_mv"
echo "ea_high_margin_mv = $ea_high_margin_mv"
echo "vcm_v = $vcm_v"
.endc
.end
