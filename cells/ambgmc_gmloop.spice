* ambgmc Gm reference loop

.subckt ambgmc_gmloop rext vcm vtop vbot vref nctl nbias pbias ncas pcas ibias vdd vss

* replica, four unit cells at vcm +/- dV/2
xr1 vtop vbot rp rn cmr nbias pbias ncas pcas vdd vss ambgmc_ota k=1
xr2 vtop vbot rp rn cmr nbias pbias ncas pcas vdd vss ambgmc_ota k=1
xr3 vtop vbot rp rn cmr nbias pbias ncas pcas vdd vss ambgmc_ota k=1
xr4 vtop vbot rp rn cmr nbias pbias ncas pcas vdd vss ambgmc_ota k=1
xcmr rp rn vcm cmr nbias pcas vdd vss ambgmc_cmfb n=4

* Load the replica outputs differentially, so its output pole sits far above
* the loop crossover and the residual error voltage costs only Vdiff/rdiff.
xrd rp rn vss sky130_fd_pr__res_high_po w=1 l=30 ; about 10 kohm

* amplifier tails from the core
xat1 at1 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; about 18 uA a side
xat2 at2 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches xat1
xeb eb ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 m=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; about 36 uA
xen eb eb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* rext regulator, its pin forced to vref = 2 dV
xa1 am vref at1 at1 sky130_fd_pr__pfet_01v8 w=20 l=2 m=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; large, its offset is a Gm error of Vos/vref
xa2 ao rext at2 at2 sky130_fd_pr__pfet_01v8 w=20 l=2 m=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; matches xa1
xa3 am am vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 m=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xa4 ao am vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 m=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; matches xa3
xra at1 at2 vss sky130_fd_pr__res_high_po w=0.35 l=22 ; about 21 kohm, low gm with a fast slew
xca vss ao vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 m=10 mult=10 ad=2.8 as=2.8 pd=20.28 ps=20.28 ; about 30 pF, dominant over rext with 15 pF
* loop probe between ao and the follower's gate
* Both sources stay zero unless a testbench sets vrt or irt to ac 1.
vrt fg ao dc 0 ac 0
irt 0 ao dc 0 ac 0
xf mi fg vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 m=4 mult=4 ad=1.4 as=1.4 pd=10.28 ps=10.28 ; drives the mirror gate

* reference mirror
* xmr carries vref/rext. xm1 sources 2.4 times that into rn and xm4 sinks as
* much from rp, which balances 4 Gm dV when Gm = 2.4/(2 rext), 1.2 mS.
xm0 mi mi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 m=2 mult=2 ad=1.4 as=1.4 pd=10.28 ps=10.28 ; a quarter of xmr, outside the ratio
xmr rext mi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 m=8 mult=8 ad=1.4 as=1.4 pd=10.28 ps=10.28
xm1 rn mi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.75 l=4 m=20 mult=20 ad=1.365 as=1.365 pd=10.03 ps=10.03 ; 2.4 times xmr, 1.5% wider for its lower Vsd
xm2 mn mi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10.125 l=4 m=8 mult=8 ad=1.418 as=1.418 pd=10.4 ps=10.4 ; xmr, 1.2% wider for its lower Vsd
xm3 mn mn vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 m=2 mult=2 ad=1.4 as=1.4 pd=10.28 ps=10.28
xm4 rp mn vss vss sky130_fd_pr__nfet_01v8 w=9.54 l=4 m=5 mult=5 ad=1.336 as=1.336 pd=9.82 ps=9.82 ; 2.4 times xm3, trimmed for its higher Vds

* error amplifier, degenerated pair into a symmetric output
* Its output nctl is a port of its own so that a testbench can open the loop
* there; the filter ties it to nbias.
* The degeneration keeps the loop crossover low while the tails still slew
* nbias fast enough for start-up.
xe1 e1 rn es1 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 m=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xe2 e2 rp es2 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 m=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; matches xe1
xre es1 es2 vss sky130_fd_pr__res_high_po w=0.35 l=36 ; about 35 kohm, sets the loop crossover
xet1 es1 eb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; half of xen
xet2 es2 eb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches xet1
xe3 e1 e1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 m=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xe4 e2 e2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 m=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; matches xe3
xe5 pc5 e1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; a quarter of xe3
xe5c nctl vpc pc5 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 m=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; cascode for loop gain
xe6 e6 e2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches xe5
xe7 e6 e6 vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xe8 nc8 e6 vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches xe7
xe8c nctl vnc nc8 vss sky130_fd_pr__nfet_01v8 w=8 l=1 m=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; cascode for loop gain

* cascode gates, one overdrive above the output devices' saturation
xpc1 vpc vpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc2 vpc eb vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=2 m=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 ; about 9 uA
xnc1 vnc vnc vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnc2 vnc ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; about 9 uA

* start-up aid
* A tail-density detector holds sg high while the tails carry less than about
* a quarter of their current, and xsu then charges nctl far faster than the
* error amplifier's few microamperes can. Once the loop runs, sg sits near
* vss. The aid must not touch pbias, because loads pulled stronger than the
* tails rail both replica outputs, and the error amplifier then sees no
* difference and lets the aid hold itself on.
xsp sg ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.48 l=4 m=1 mult=1 ad=0.1392 as=0.1392 pd=1.54 ps=1.54 ; about 1 uA
xsd sg nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; tail density, about 8 uA when on
xsu vdd sg nctl vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* latch release
* With nbias far too high the derived loads pull both replica outputs to
* vdd, the error amplifier sees no difference and the loop can rest there.
* rp rises only when Gm is too high, so pulling nctl down on a high rp acts
* with the loop's own sign.
* kh falls when xk1 at rp carries less than a quarter of xk1r at vcm, and
* xk5 with xk6 then pull nctl down. xk6 lets them act only while the tails
* carry three to six times their current (sh low). With the tails short
* of current and the loads strong, rp can also sit high during start-up, and
* a release enabled there held nctl against the start-up aid.
xk1r kr vcm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=4 m=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 ; reference at vcm
xk2r kr kr vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xk1 kh rp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=4 m=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 ; matches xk1r
xk2 kh kr vss vss sky130_fd_pr__nfet_01v8 w=0.48 l=2 m=1 mult=1 ad=0.1392 as=0.1392 pd=1.54 ps=1.54 ; a quarter of xk2r
xk3 kl kh vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1 m=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xk4 kl eb vss vss sky130_fd_pr__nfet_01v8 w=0.48 l=8 m=1 mult=1 ad=0.1392 as=0.1392 pd=1.54 ps=1.54 ; about 0.5 uA
xk5 nctl kl kd vss sky130_fd_pr__nfet_01v8 w=1.2 l=1 m=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xk6 kd shn vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=1 m=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xsh1 sh ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.48 l=4 m=1 mult=1 ad=0.1392 as=0.1392 pd=1.54 ps=1.54 ; matches xsp
xsh2 sh nbias vss vss sky130_fd_pr__nfet_01v8 w=0.48 l=4 m=1 mult=1 ad=0.1392 as=0.1392 pd=1.54 ps=1.54 ; trips at three to six times the tails' current
xki1 shn sh vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1 m=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 ; shn is sh inverted
xki2 shn sh vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=1 m=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98

* dominant pole of the loop
xcn vss nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=20 m=2 mult=2 ad=1.4 as=1.4 pd=10.28 ps=10.28 ; about 3 pF, the tails' own gates carry the rest of the loop's dominant pole

.ends ambgmc_gmloop
