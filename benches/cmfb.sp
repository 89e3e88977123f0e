ambgmc common-mode loops, Tian's method

.include ../cells/ambgmc_sizes.spice
.include ../cells/ambgmc_bias.spice
.include ../cells/ambgmc_gmloop.spice
.include ../cells/ambgmc_ota.spice
.include ../cells/ambgmc_cmfb.spice
.include ../cells/ambgmc_bank.spice
.include ambgmc_nodeset_bias.spice

* node A: V2I, feedback and crossed damping outputs, damping and forward inputs
.subckt nodea p n cmfb vcm nbias pbias ncas pcas code vdd vss kq=1 wunit=8
xv2i vcm vcm p n cmfb nbias pbias ncas pcas vdd vss ambgmc_ota k=1
xfb vcm vcm p n cmfb nbias pbias ncas pcas vdd vss ambgmc_ota k=1
xq n p p n cmfb nbias pbias ncas pcas vdd vss ambgmc_ota k={kq}
xfw p n heldp heldn pbias nbias pbias ncas pcas vdd vss ambgmc_ota k=1
eheldp heldp 0 vcm 0 1
eheldn heldn 0 vcm 0 1
xbank p n code code code code vdd vss ambgmc_bank wunit={wunit}
cwirep p vss 10f
cwiren n vss 10f
.ends nodea

* node B: forward output, feedback and next-stage inputs
.subckt nodeb p n cmfb vcm nbias pbias ncas pcas code vdd vss knext=1 wunit=8
xfw vcm vcm p n cmfb nbias pbias ncas pcas vdd vss ambgmc_ota k=1
xfb p n fbp fbn pbias nbias pbias ncas pcas vdd vss ambgmc_ota k=1
xnext p n nxp nxn pbias nbias pbias ncas pcas vdd vss ambgmc_ota k={knext}
efbp fbp 0 vcm 0 1
efbn fbn 0 vcm 0 1
enxp nxp 0 vcm 0 1
enxn nxn 0 vcm 0 1
xbank p n code code code code vdd vss ambgmc_bank wunit={wunit}
cwirep p vss 10f
cwiren n vss 10f
.ends nodeb

* output node: I2V and its crossed gm load into the sampler
.subckt nodeo p n cmfb vcm nbias pbias ncas pcas vdd vss
xi2v vcm vcm p n cmfb nbias pbias ncas pcas vdd vss ambgmc_ota k=2
xload n p p n cmfb nbias pbias ncas pcas vdd vss ambgmc_ota k=2
cloadp p vss 150f
cloadn n vss 150f
cwirep p vss 10f
cwiren n vss 10f
.ends nodeo

* supply, bias and code levels
vdd vdd 0 {vdd}
rext rext 0 2k
cpad rext 0 2p
xbias vcm vtop vbot vref nbias pbias ncas pcas ibias vdd 0 ambgmc_bias
xloop rext vcm vtop vbot vref nbias nbias pbias ncas pcas ibias vdd 0 ambgmc_gmloop
rcode0 code0 0 1k
rcode15 code15 vdd 1k

* each loop is broken on its cmfb line: vt in series, it into the CMFB side
.subckt loopa y x vcm nbias pbias ncas pcas code vdd vss kq=1 wunit=8
xnode p n y vcm nbias pbias ncas pcas code vdd vss nodea kq={kq} wunit={wunit}
xcm p n vcm x nbias vdd vss ambgmc_cmfb n={2+kq}
.ends loopa
.subckt loopb y x vcm nbias pbias ncas pcas code vdd vss knext=1 wunit=8
xnode p n y vcm nbias pbias ncas pcas code vdd vss nodeb knext={knext} wunit={wunit}
xcm p n vcm x nbias vdd vss ambgmc_cmfb n=1
.ends loopb
.subckt loopo y x vcm nbias pbias ncas pcas vdd vss
xnode p n y vcm nbias pbias ncas pcas vdd vss nodeo
xcm p n vcm x nbias vdd vss ambgmc_cmfb n=4
.ends loopo

xbq1a_c0 y_bq1a_c0 x_bq1a_c0 vcm nbias pbias ncas pcas code0 vdd 0 loopa kq={kq1} wunit={wunit_bq1a}
xbq1a_c15 y_bq1a_c15 x_bq1a_c15 vcm nbias pbias ncas pcas code15 vdd 0 loopa kq={kq1} wunit={wunit_bq1a}
xbq1b_c0 y_bq1b_c0 x_bq1b_c0 vcm nbias pbias ncas pcas code0 vdd 0 loopb knext=1 wunit={wunit_bq1b}
xbq1b_c15 y_bq1b_c15 x_bq1b_c15 vcm nbias pbias ncas pcas code15 vdd 0 loopb knext=1 wunit={wunit_bq1b}
xbq2a_c0 y_bq2a_c0 x_bq2a_c0 vcm nbias pbias ncas pcas code0 vdd 0 loopa kq={kq2} wunit={wunit_bq2a}
xbq2a_c15 y_bq2a_c15 x_bq2a_c15 vcm nbias pbias ncas pcas code15 vdd 0 loopa kq={kq2} wunit={wunit_bq2a}
xbq2b_c0 y_bq2b_c0 x_bq2b_c0 vcm nbias pbias ncas pcas code0 vdd 0 loopb knext=1 wunit={wunit_bq2b}
xbq2b_c15 y_bq2b_c15 x_bq2b_c15 vcm nbias pbias ncas pcas code15 vdd 0 loopb knext=1 wunit={wunit_bq2b}
xbq3a_c0 y_bq3a_c0 x_bq3a_c0 vcm nbias pbias ncas pcas code0 vdd 0 loopa kq={kq3} wunit={wunit_bq3a}
xbq3a_c15 y_bq3a_c15 x_bq3a_c15 vcm nbias pbias ncas pcas code15 vdd 0 loopa kq={kq3} wunit={wunit_bq3a}
xbq3b_c0 y_bq3b_c0 x_bq3b_c0 vcm nbias pbias ncas pcas code0 vdd 0 loopb knext=2 wunit={wunit_bq3b}
xbq3b_c15 y_bq3b_c15 x_bq3b_c15 vcm nbias pbias ncas pcas code15 vdd 0 loopb knext=2 wunit={wunit_bq3b}
xi2v_c0 y_i2v_c0 x_i2v_c0 vcm nbias pbias ncas pcas vdd 0 loopo
xi2v_c15 y_i2v_c15 x_i2v_c15 vcm nbias pbias ncas pcas vdd 0 loopo

vt_bq1a_c0 y_bq1a_c0 x_bq1a_c0 dc 0 ac 0
it_bq1a_c0 0 x_bq1a_c0 dc 0 ac 0
vt_bq1a_c15 y_bq1a_c15 x_bq1a_c15 dc 0 ac 0
it_bq1a_c15 0 x_bq1a_c15 dc 0 ac 0
vt_bq1b_c0 y_bq1b_c0 x_bq1b_c0 dc 0 ac 0
it_bq1b_c0 0 x_bq1b_c0 dc 0 ac 0
vt_bq1b_c15 y_bq1b_c15 x_bq1b_c15 dc 0 ac 0
it_bq1b_c15 0 x_bq1b_c15 dc 0 ac 0
vt_bq2a_c0 y_bq2a_c0 x_bq2a_c0 dc 0 ac 0
it_bq2a_c0 0 x_bq2a_c0 dc 0 ac 0
vt_bq2a_c15 y_bq2a_c15 x_bq2a_c15 dc 0 ac 0
it_bq2a_c15 0 x_bq2a_c15 dc 0 ac 0
vt_bq2b_c0 y_bq2b_c0 x_bq2b_c0 dc 0 ac 0
it_bq2b_c0 0 x_bq2b_c0 dc 0 ac 0
vt_bq2b_c15 y_bq2b_c15 x_bq2b_c15 dc 0 ac 0
it_bq2b_c15 0 x_bq2b_c15 dc 0 ac 0
vt_bq3a_c0 y_bq3a_c0 x_bq3a_c0 dc 0 ac 0
it_bq3a_c0 0 x_bq3a_c0 dc 0 ac 0
vt_bq3a_c15 y_bq3a_c15 x_bq3a_c15 dc 0 ac 0
it_bq3a_c15 0 x_bq3a_c15 dc 0 ac 0
vt_bq3b_c0 y_bq3b_c0 x_bq3b_c0 dc 0 ac 0
it_bq3b_c0 0 x_bq3b_c0 dc 0 ac 0
vt_bq3b_c15 y_bq3b_c15 x_bq3b_c15 dc 0 ac 0
it_bq3b_c15 0 x_bq3b_c15 dc 0 ac 0
vt_i2v_c0 y_i2v_c0 x_i2v_c0 dc 0 ac 0
it_i2v_c0 0 x_i2v_c0 dc 0 ac 0
vt_i2v_c15 y_i2v_c15 x_i2v_c15 dc 0 ac 0
it_i2v_c15 0 x_i2v_c15 dc 0 ac 0

* operating point hints for the loop copies
* Without them every AC's operating point fell back to source stepping at
* ff_hot. p and n sit within 80 mV of vcm and the cmfb line from 0.90 V
* (ss_cold) to 1.69 V (ff_hot) in op-only runs of this deck on 2026-12-21.
* The line sits a PMOS gate voltage below vdd, so its hint takes the
* temperature and PMOS threshold terms of ambgmc_nodeset_bias.spice, fitted
* to those runs. The banks' sd nodes sit at the level that the code drives.
.param node_hint={0.4*vdd+0.384}
.param line_hint={vdd-0.574+0.00144*tnode+1.064*sw_vth0_sky130_fd_pr__pfet_01v8_lvt}
.nodeset v(x_bq1a_c0)={line_hint} v(xbq1a_c0.p)={node_hint} v(xbq1a_c0.n)={node_hint}
.nodeset v(xbq1a_c0.xnode.xbank.sd0)={vdd} v(xbq1a_c0.xnode.xbank.sd1)={vdd} v(xbq1a_c0.xnode.xbank.sd2)={vdd} v(xbq1a_c0.xnode.xbank.sd3)={vdd}
.nodeset v(x_bq1a_c15)={line_hint} v(xbq1a_c15.p)={node_hint} v(xbq1a_c15.n)={node_hint}
.nodeset v(xbq1a_c15.xnode.xbank.sd0)=0 v(xbq1a_c15.xnode.xbank.sd1)=0 v(xbq1a_c15.xnode.xbank.sd2)=0 v(xbq1a_c15.xnode.xbank.sd3)=0
.nodeset v(x_bq1b_c0)={line_hint} v(xbq1b_c0.p)={node_hint} v(xbq1b_c0.n)={node_hint}
.nodeset v(xbq1b_c0.xnode.xbank.sd0)={vdd} v(xbq1b_c0.xnode.xbank.sd1)={vdd} v(xbq1b_c0.xnode.xbank.sd2)={vdd} v(xbq1b_c0.xnode.xbank.sd3)={vdd}
.nodeset v(x_bq1b_c15)={line_hint} v(xbq1b_c15.p)={node_hint} v(xbq1b_c15.n)={node_hint}
.nodeset v(xbq1b_c15.xnode.xbank.sd0)=0 v(xbq1b_c15.xnode.xbank.sd1)=0 v(xbq1b_c15.xnode.xbank.sd2)=0 v(xbq1b_c15.xnode.xbank.sd3)=0
.nodeset v(x_bq2a_c0)={line_hint} v(xbq2a_c0.p)={node_hint} v(xbq2a_c0.n)={node_hint}
.nodeset v(xbq2a_c0.xnode.xbank.sd0)={vdd} v(xbq2a_c0.xnode.xbank.sd1)={vdd} v(xbq2a_c0.xnode.xbank.sd2)={vdd} v(xbq2a_c0.xnode.xbank.sd3)={vdd}
.nodeset v(x_bq2a_c15)={line_hint} v(xbq2a_c15.p)={node_hint} v(xbq2a_c15.n)={node_hint}
.nodeset v(xbq2a_c15.xnode.xbank.sd0)=0 v(xbq2a_c15.xnode.xbank.sd1)=0 v(xbq2a_c15.xnode.xbank.sd2)=0 v(xbq2a_c15.xnode.xbank.sd3)=0
.nodeset v(x_bq2b_c0)={line_hint} v(xbq2b_c0.p)={node_hint} v(xbq2b_c0.n)={node_hint}
.nodeset v(xbq2b_c0.xnode.xbank.sd0)={vdd} v(xbq2b_c0.xnode.xbank.sd1)={vdd} v(xbq2b_c0.xnode.xbank.sd2)={vdd} v(xbq2b_c0.xnode.xbank.sd3)={vdd}
.nodeset v(x_bq2b_c15)={line_hint} v(xbq2b_c15.p)={node_hint} v(xbq2b_c15.n)={node_hint}
.nodeset v(xbq2b_c15.xnode.xbank.sd0)=0 v(xbq2b_c15.xnode.xbank.sd1)=0 v(xbq2b_c15.xnode.xbank.sd2)=0 v(xbq2b_c15.xnode.xbank.sd3)=0
.nodeset v(x_bq3a_c0)={line_hint} v(xbq3a_c0.p)={node_hint} v(xbq3a_c0.n)={node_hint}
.nodeset v(xbq3a_c0.xnode.xbank.sd0)={vdd} v(xbq3a_c0.xnode.xbank.sd1)={vdd} v(xbq3a_c0.xnode.xbank.sd2)={vdd} v(xbq3a_c0.xnode.xbank.sd3)={vdd}
.nodeset v(x_bq3a_c15)={line_hint} v(xbq3a_c15.p)={node_hint} v(xbq3a_c15.n)={node_hint}
.nodeset v(xbq3a_c15.xnode.xbank.sd0)=0 v(xbq3a_c15.xnode.xbank.sd1)=0 v(xbq3a_c15.xnode.xbank.sd2)=0 v(xbq3a_c15.xnode.xbank.sd3)=0
.nodeset v(x_bq3b_c0)={line_hint} v(xbq3b_c0.p)={node_hint} v(xbq3b_c0.n)={node_hint}
.nodeset v(xbq3b_c0.xnode.xbank.sd0)={vdd} v(xbq3b_c0.xnode.xbank.sd1)={vdd} v(xbq3b_c0.xnode.xbank.sd2)={vdd} v(xbq3b_c0.xnode.xbank.sd3)={vdd}
.nodeset v(x_bq3b_c15)={line_hint} v(xbq3b_c15.p)={node_hint} v(xbq3b_c15.n)={node_hint}
.nodeset v(xbq3b_c15.xnode.xbank.sd0)=0 v(xbq3b_c15.xnode.xbank.sd1)=0 v(xbq3b_c15.xnode.xbank.sd2)=0 v(xbq3b_c15.xnode.xbank.sd3)=0
.nodeset v(x_i2v_c0)={line_hint} v(xi2v_c0.p)={node_hint} v(xi2v_c0.n)={node_hint}
.nodeset v(x_i2v_c15)={line_hint} v(xi2v_c15.p)={node_hint} v(xi2v_c15.n)={node_hint}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* refer the operating point hints to this run's temperature
alterparam tnode = $temp
reset

* Tian's injections, Tv = -v(x)/v(y) and Ti from the current into y.
* The sweeps start far below the dominant poles, so T is real at their first
* point. loop_post.py reads both and takes the margins.
foreach loop bq1a_c0 bq1a_c15 bq1b_c0 bq1b_c15 bq2a_c0 bq2a_c15 bq2b_c0 bq2b_c15 bq3a_c0 bq3a_c15 bq3b_c0 bq3b_c15 i2v_c0 i2v_c15
  echo "cmfb: loop $loop"
  delete all
  save v(x_{$loop}) v(y_{$loop}) i(vt_{$loop})
  alter vt_{$loop} acmag=1
  ac dec 20 1k 1g
  let tv = -v(x_{$loop})/v(y_{$loop})
  wrdata tian_{$loop}_tv.txt tv
  alter vt_{$loop} acmag=0
  alter it_{$loop} acmag=1
  ac dec 20 1k 1g
  alter it_{$loop} acmag=0
  let forward = -i(vt_{$loop})
  let ti = (1 - forward)/forward
  wrdata tian_{$loop}_ti.txt ti
  destroy all
end
.endc
.end
