ambgmc Gm reference loop and rext regulator, Tian's method

.include ../cells/ambgmc.spice
.include ambgmc_nodeset_bias.spice

.csparam vddv={vdd}
.csparam mismatch={MC_MM_SWITCH}

* supply, rext with its pad
vdd vdd 0 {vdd}
rrext rext 0 2k
cpad rext 0 2p

* bias and loop, opened between the error amplifier (x) and nbias
xbias vcm vtop vbot vref nbias pbias ncas pcas ibias vdd 0 ambgmc_bias
xloop rext vcm vtop vbot vref x nbias pbias ncas pcas ibias vdd 0 ambgmc_gmloop
vt nbias x dc 0 ac 0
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
xchain inp inn outp outn code0 code1 code2 code3 vcm nbias pbias ncas pcas vdd 0 ambgmc_chain
cloadp outp 0 150f
cloadn outn 0 150f

* operating point hints for the signal path at code 7
* Without them every operating point at ss_cold fell back to a transient
* one. The hints are those of the cmfb bench's loop copies, and the banks'
* sd nodes sit at the level that the code drives.
.param node_hint={0.4*vdd+0.384}
.param line_hint={vdd-0.574+0.00144*tnode+1.064*sw_vth0_sky130_fd_pr__pfet_01v8_lvt}
.nodeset v(xchain.xbq1.ap)={node_hint} v(xchain.xbq1.an)={node_hint} v(xchain.b1p)={node_hint} v(xchain.b1n)={node_hint}
.nodeset v(xchain.line_bq1a)={line_hint} v(xchain.line_bq1b)={line_hint}
.nodeset v(xchain.xbq2.ap)={node_hint} v(xchain.xbq2.an)={node_hint} v(xchain.b2p)={node_hint} v(xchain.b2n)={node_hint}
.nodeset v(xchain.line_bq2a)={line_hint} v(xchain.line_bq2b)={line_hint}
.nodeset v(xchain.xbq3.ap)={node_hint} v(xchain.xbq3.an)={node_hint} v(xchain.b3p)={node_hint} v(xchain.b3n)={node_hint}
.nodeset v(xchain.line_bq3a)={line_hint} v(xchain.line_bq3b)={line_hint}
.nodeset v(xchain.xbq1.xba.sd0)=0 v(xchain.xbq1.xba.sd1)=0 v(xchain.xbq1.xba.sd2)=0 v(xchain.xbq1.xba.sd3)={vdd}
.nodeset v(xchain.xbq1.xbb.sd0)=0 v(xchain.xbq1.xbb.sd1)=0 v(xchain.xbq1.xbb.sd2)=0 v(xchain.xbq1.xbb.sd3)={vdd}
.nodeset v(xchain.xbq2.xba.sd0)=0 v(xchain.xbq2.xba.sd1)=0 v(xchain.xbq2.xba.sd2)=0 v(xchain.xbq2.xba.sd3)={vdd}
.nodeset v(xchain.xbq2.xbb.sd0)=0 v(xchain.xbq2.xbb.sd1)=0 v(xchain.xbq2.xbb.sd2)=0 v(xchain.xbq2.xbb.sd3)={vdd}
.nodeset v(xchain.line_i2v)={line_hint} v(outp)={node_hint} v(outn)={node_hint}

* probe cell on the line, outputs held at vcm, for the Gm that the loop sets
vdiff vdiff 0 dc 0 ac 0
eprobep probep vcm vdiff 0 0.5
eproben proben vcm vdiff 0 -0.5
xprobe probep proben heldp heldn cmfbprobe nbias pbias ncas pcas vdd 0 ambgmc_ota k=1
xcmprobe holdp holdn vcm cmfbprobe nbias pcas vdd 0 ambgmc_cmfb n=1
eholdp holdp 0 vcm 0 1
eholdn holdn 0 vcm 0 1
vsensep holdp heldp dc 0
vsensen holdn heldn dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* refer the operating point hints to this run's temperature
alterparam tnode = $temp
reset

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
save i(vsensep) i(vsensen)
alter vdiff acmag=1
ac lin 1 1k 1k
let gm_ms = 1000*real(i(vsensen) - i(vsensep))
set gm_ms = "$&gm_ms"
alter vdiff acmag=0

* target 2.4/(2 rext) with 2 kohm
let gm_error_pct = 100*($gm_ms/1.2 - 1)
echo "gm_ms = $gm_ms"
echo "gm_error_pct = $&gm_error_pct"
echo "ea_low_margin_mv = $ea_low_margin_mv"
echo "ea_high_margin_mv = $ea_high_margin_mv"
echo "vcm_v = $vcm_v"

* Skip the loop sweeps in a mismatch sample, because its rows read only the
* Gm error and the amplifier margins. loop_post.py reads the switch.
echo "$&mismatch" > mismatch_switch.txt
if mismatch > 0
  echo "gmloop: mismatch sample, no loop sweeps"
else

  * Tian's injections, Tv = -v(x)/v(nbias) and Ti from the current into nbias.
  * Every sweep starts far below the dominant pole, so T is real at its
  * first point.
  echo "gmloop: Gm loop gain"
  delete all
  save v(x) v(nbias) i(vt)
  alter vt acmag=1
  ac dec 20 0.1 100meg
  let tv = -v(x)/v(nbias)
  wrdata tian_gm_tv.txt tv
  alter vt acmag=0
  alter it acmag=1
  ac dec 20 0.1 100meg
  alter it acmag=0
  let forward = -i(vt)
  let ti = (1 - forward)/forward
  wrdata tian_gm_ti.txt ti

  * rext regulator, opened between ao and the follower's gate
  delete all
  save v(xloop.ao) v(xloop.fg) i(v.xloop.vrt)
  foreach pad 2p 15p
    echo "gmloop: regulator loop gain with $pad on rext"
    alter cpad capacitance=$pad
    alter v.xloop.vrt acmag=1
    ac dec 20 1 100meg
    let tv = -v(xloop.ao)/v(xloop.fg)
    wrdata tian_regulator_{$pad}_tv.txt tv
    alter v.xloop.vrt acmag=0
    alter i.xloop.irt acmag=1
    ac dec 20 1 100meg
    alter i.xloop.irt acmag=0
    let forward = -i(v.xloop.vrt)
    let ti = (1 - forward)/forward
    wrdata tian_regulator_{$pad}_ti.txt ti
  end
  alter cpad capacitance=2p
end
.endc
.end
