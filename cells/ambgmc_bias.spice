* ambgmc bias generator

.subckt ambgmc_bias vcm vtop vbot vref nbias pbias ncas pcas ibias vdd vss

* constant-gm core, K = 4, on an on-chip resistor
* Its current only biases the Gm loop's amplifiers and starts the filter, so
* it may move with the resistor corner.
xn1 ng ng vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit core device
xn2 ibias ng rs vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 m=4 mult=4 ad=0.56 as=0.56 pd=4.28 ps=4.28 ; K = 4 times xn1
xrs rs vss vss sky130_fd_pr__res_high_po w=2 l=11 ; about 2 kohm, core current near 55 uA
xp1 ng ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12.0 l=2 m=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; long, low gm for the compensation
xp2 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12.0 l=2 m=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; matches xp1

* mirror gate compensation
* Keep the ibias pole well below the source node's, because the core loop is
* positive and rings once that pole is the faster one.
xcc vdd ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=20 m=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; about 3 pF

* start-up
xs1 st vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.48 l=20 m=1 mult=1 ad=0.1392 as=0.1392 pd=1.54 ps=1.54 ; trickle pull-up, about 1 uA
xs2 st ng vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; lvt so it wins at ss_cold
xs3 ibias st ng vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.5 m=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 ; injects into ng while the core is off

* load bias, cascoded replica
xn6 pbias vcm pk vss sky130_fd_pr__nfet_01v8_lvt w={wf_pair} l=0.25 m=6 mult=6 ad={0.14*wf_pair} as={0.14*wf_pair} pd={wf_pair+0.28} ps={wf_pair+0.28} ; input pair density, holds xn4 at the tail drain voltage
xn4 pk nbias vss vss sky130_fd_pr__nfet_01v8 w={wf_tail} l=0.5 m=30 mult=30 ad={0.14*wf_tail} as={0.14*wf_tail} pd={wf_tail+0.28} ps={wf_tail+0.28} ; 3/8 of a unit cell's tails, slews the pbias line at start-up
xp4 pbias pcas pm vdd sky130_fd_pr__pfet_01v8_lvt w={wf_pcas} l=0.6 m=13 mult=13 ad={0.14*wf_pcas} as={0.14*wf_pcas} pd={wf_pcas+0.28} ps={wf_pcas+0.28} ; cascode density of the cell
xp5 pm pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wf_fixed} l=1.0 m=38 mult=38 ad={0.14*wf_fixed} as={0.14*wf_fixed} pd={wf_fixed+0.28} ps={wf_fixed+0.28} ; fixed load density of the cell

* pmos cascode bias
xn7 pcas ncas ck vss sky130_fd_pr__nfet_01v8_lvt w=3.75 l=0.15 m=8 mult=8 ad=0.525 as=0.525 pd=4.03 ps=4.03 ; holds xn5 near the diode drain voltage
xn5 ck nbias vss vss sky130_fd_pr__nfet_01v8 w={wf_tail} l=0.5 m=30 mult=30 ad={0.14*wf_tail} as={0.14*wf_tail} pd={wf_tail+0.28} ps={wf_tail+0.28} ; matches xn4
xp6 pcas pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=0.5 m=2 mult=2 ad=1.26 as=1.26 pd=9.28 ps=9.28 ; narrow, splits the stack headroom at ss_hot

* reference string: vcm with its dV taps, offset diode, rext target
* The diode gives vcm its offset term, so vcm stays within 1.0 to 1.2 V from
* 1.62 to 1.98 V. vtop - vbot and vref come from equal units carrying the
* same current, so vref is exactly twice dV.
xra vdd upper vss sky130_fd_pr__res_high_po w=0.35 l=45
xrb upper vtop vss sky130_fd_pr__res_high_po w=0.35 l=88
xu1 vtop vcm vss sky130_fd_pr__res_high_po w=2 l=65 ; dV unit, 130 um2 for matching
xu2 vcm vbot vss sky130_fd_pr__res_high_po w=2 l=65 ; dV unit
xdo vbot vbot vref vss sky130_fd_pr__nfet_01v8 w=1.5 l=2 m=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; offset term, near its zero-tc current
xu3 vref vr1 vss sky130_fd_pr__res_high_po w=2 l=65 ; rext target, four dV units
xu4 vr1 vr2 vss sky130_fd_pr__res_high_po w=2 l=65
xu5 vr2 vr3 vss sky130_fd_pr__res_high_po w=2 l=65
xu6 vr3 vss vss sky130_fd_pr__res_high_po w=2 l=65

* ncas tracking replica
* A cascode finger far below the cells' density has its source near the
* pinch-off voltage of its gate, which is where the cells' cascodes leave
* saturation (their source plus Vdsat). Holding that source at vcm holds the
* cascodes' Vds - Vdsat near 0.14 V while Vt falls and Vdsat rises with
* temperature. A replica at the cells' own density holds Vds instead.
xt1 vdd ncas track vss sky130_fd_pr__nfet_01v8_lvt w={wf_ncas} l=0.25 m=96 mult=96 ad={0.14*wf_ncas} as={0.14*wf_ncas} pd={wf_ncas+0.28} ps={wf_ncas+0.28} ; about 1/300 of the cells' density, flattest margin from -40 to 125 C
xt2 track nbias vss vss sky130_fd_pr__nfet_01v8 w={wf_tail} l=0.5 m=1 mult=1 ad={0.14*wf_tail} as={0.14*wf_tail} pd={wf_tail+0.28} ps={wf_tail+0.28} ; tail finger, follows the cells' current

* margin amplifier, holds track at vcm
* Near -40 C at ss the output reaches the top of its range and the margin
* settles about 15 mV above its set point.
xa1 mirror vcm tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 m=4 mult=4 ad=0.28 as=0.28 pd=2.28 ps=2.28
xa2 ncas track tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 m=4 mult=4 ad=0.28 as=0.28 pd=2.28 ps=2.28 ; matches xa1
xa3 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=4 mult=4 ad=0.56 as=0.56 pd=4.28 ps=4.28 ; wide, low Vdsat for ncas near vdd at ss_cold
xa4 ncas mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=4 mult=4 ad=0.56 as=0.56 pd=4.28 ps=4.28 ; matches xa3
xa5 tail nbias vss vss sky130_fd_pr__nfet_01v8 w={wf_tail} l=0.5 m=2 mult=2 ad={0.14*wf_tail} as={0.14*wf_tail} pd={wf_tail+0.28} ps={wf_tail+0.28}

* bias line wiring to the cells
cwirenbias nbias vss 50f
cwirepbias pbias vss 50f
cwirencas ncas vss 50f
cwirepcas pcas vss 50f

.ends ambgmc_bias
