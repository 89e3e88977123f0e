* ambgmc bias generator

.subckt ambgmc_bias vcm vtop vbot vref nbias pbias ncas pcas ibias vdd vss

* constant-gm core, K = 4, on an on-chip resistor
* Its current only biases the Gm loop's amplifiers and starts the filter, so
* it may move with the resistor corner.
xn1 ng ng vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit core device
xn2 ibias ng rs vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; K = 4 times xn1
xrs rs vss vss sky130_fd_pr__res_high_po w=2 l=11 ; about 2 kohm, core current near 55 uA
xp1 ng ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12.0 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; long, low gm for the compensation
xp2 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12.0 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; matches xp1

* mirror gate compensation
* Keep the ibias pole well below the source node's, because the core loop is
* positive and rings once that pole is the faster one.
xcc vdd ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; about 3 pF

* start-up
xs1 st vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; trickle pull-up, about 1 uA
xs2 st ng vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; lvt so it wins at ss_cold
xs3 ibias st ng vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; injects into ng while the core is off

* load bias, cascoded replica
xn6 pbias vcm pk vss sky130_fd_pr__nfet_01v8_lvt w=10.68 l=0.25 ad=3.1 as=3.1 pd=21.94 ps=21.94 ; input pair density, holds xn4 at the tail drain voltage
xn4 pk nbias vss vss sky130_fd_pr__nfet_01v8 w=45.0 l=0.5 ad=13.05 as=13.05 pd=90.58 ps=90.58 ; 3/8 of a unit cell's tails, slews the pbias line at start-up
xp4 pbias pcas pm vdd sky130_fd_pr__pfet_01v8_lvt w=125.3 l=0.6 ad=36.34 as=36.34 pd=251.18 ps=251.18 ; cascode density of the cell
xp5 pm pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=329.7 l=1.0 ad=95.61 as=95.61 pd=659.98 ps=659.98 ; fixed load density of the cell

* pmos cascode bias
xn7 pcas ncas ck vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; holds xn5 near the diode drain voltage
xn5 ck nbias vss vss sky130_fd_pr__nfet_01v8 w=45.0 l=0.5 ad=13.05 as=13.05 pd=90.58 ps=90.58 ; matches xn4
xp6 pcas pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt w=18.0 l=0.5 ad=5.22 as=5.22 pd=36.58 ps=36.58 ; narrow, splits the stack headroom at ss_hot

* reference string: ncas tap, vcm with its dV taps, offset diode, rext target
* The diode gives vcm its offset term, so vcm stays within 1.0 to 1.2 V from
* 1.62 to 1.98 V. vtop - vbot and vref come from equal units carrying the
* same current, so vref is exactly twice dV.
xra vdd ncas vss sky130_fd_pr__res_high_po w=0.35 l=45 ; ncas near 0.88 vdd
xrb ncas vtop vss sky130_fd_pr__res_high_po w=0.35 l=88
xu1 vtop vcm vss sky130_fd_pr__res_high_po w=2 l=65 ; dV unit, 130 um2 for matching
xu2 vcm vbot vss sky130_fd_pr__res_high_po w=2 l=65 ; dV unit
xdo vbot vbot vref vss sky130_fd_pr__nfet_01v8 w=1.5 l=2 ad=0.44 as=0.44 pd=3.58 ps=3.58 ; offset term, near its zero-tc current
xu3 vref vr1 vss sky130_fd_pr__res_high_po w=2 l=65 ; rext target, four dV units
xu4 vr1 vr2 vss sky130_fd_pr__res_high_po w=2 l=65
xu5 vr2 vr3 vss sky130_fd_pr__res_high_po w=2 l=65
xu6 vr3 vss vss sky130_fd_pr__res_high_po w=2 l=65

* bias line wiring to the cells
cwirenbias nbias vss 50f
cwirepbias pbias vss 50f
cwirencas ncas vss 50f
cwirepcas pcas vss 50f

.ends ambgmc_bias
