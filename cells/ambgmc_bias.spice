* ambgmc bias generator

.subckt ambgmc_bias rext vcm nbias pbias ncas pcas vdd vss

* constant-gm core, K = 4
xn1 ng ng vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit core device, OTA input density
xn2 pg ng rext vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; K = 4 times xn1
xp1 ng pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12.0 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; long, low gm for the compensation
xp2 pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12.0 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; matches xp1

* mirror gate compensation
* Keep the pg pole slower than rext with 17 pF of board and pad capacitance,
* because the core loop is positive and rings once that pole is the faster one.
xcc vdd pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=20 m=6 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; about 18 pF, pg pole near 80 ns

* start-up
xs1 st vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; trickle pull-up, about 1 uA
xs2 st ng vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; lvt so it wins at ss_cold
xs3 pg st ng vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; injects into ng while the core is off

* tail bias
xp3 nbias pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12.0 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; copy of the core current
xn3 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=15.0 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58 ; tail density, one core current

* load bias, cascoded replica
xn6 pbias vcm pk vss sky130_fd_pr__nfet_01v8_lvt w=3.56 l=0.25 ad=1.03 as=1.03 pd=7.7 ps=7.7 ; input pair density, holds xn4 at the tail drain voltage
xn4 pk nbias vss vss sky130_fd_pr__nfet_01v8 w=15.0 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58 ; matches xn3
xp4 pbias pcas pm vdd sky130_fd_pr__pfet_01v8_lvt w=41.77 l=0.6 ad=12.11 as=12.11 pd=84.12 ps=84.12 ; cascode density of the cell
xp5 pm pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=109.9 l=1.0 ad=31.87 as=31.87 pd=220.38 ps=220.38 ; fixed load density of the cell

* pmos cascode bias
xn7 pcas ncas ck vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; holds xn5 near the diode drain voltage
xn5 ck nbias vss vss sky130_fd_pr__nfet_01v8 w=15.0 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58 ; matches xn3
xp6 pcas pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.0 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; narrow, splits the stack headroom at ss_hot

* common-mode and nmos cascode divider
xr1 vdd ncas vss sky130_fd_pr__res_high_po w=0.35 l=7 ; ncas tap near 0.88 vdd
xr2 ncas vcm vss sky130_fd_pr__res_high_po w=0.35 l=17 ; upper leg of the vcm divider
xr3 vcm vss vss sky130_fd_pr__res_high_po w=0.35 l=39.6 ; vcm at 0.61 vdd

* bias line wiring to the cells
cwirenbias nbias vss 50f
cwirepbias pbias vss 50f
cwirencas ncas vss 50f
cwirepcas pcas vss 50f

.ends ambgmc_bias
