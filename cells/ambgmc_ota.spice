* ambgmc unit transconductor

.subckt ambgmc_ota inp inn outp outn cmfb nbias pbias ncas pcas vdd vss k=1

* input pair, split tails
xm1 dn inp tm vss sky130_fd_pr__nfet_01v8_lvt w={14.0*k} l=0.25 ad={4.06*k} as={4.06*k} pd={28.0*k+0.58} ps={28.0*k+0.58} ; short, keeps the gate low at ss_hot
xm2 dp inn tn vss sky130_fd_pr__nfet_01v8_lvt w={14.0*k} l=0.25 ad={4.06*k} as={4.06*k} pd={28.0*k+0.58} ps={28.0*k+0.58} ; matches xm1
xt1 tm nbias vss vss sky130_fd_pr__nfet_01v8 w={59.0*k} l=0.5 ad={17.11*k} as={17.11*k} pd={118.0*k+0.58} ps={118.0*k+0.58} ; 1.2 mS at tt from the core's diode
xt2 tn nbias vss vss sky130_fd_pr__nfet_01v8 w={59.0*k} l=0.5 ad={17.11*k} as={17.11*k} pd={118.0*k+0.58} ps={118.0*k+0.58} ; matches xt1

* Cross-gated triode degeneration. The pair to triode width ratio of 2.76
* sets the third-order null for -40 C. Gm at the Gm loop's 100 mV point then
* stays within 1% of small-signal Gm at every corner.
xk1 tm inp tn vss sky130_fd_pr__nfet_01v8_lvt w={5.08*k} l=0.25 ad={1.47*k} as={1.47*k} pd={10.16*k+0.58} ps={10.16*k+0.58} ; short, flat null over corners
xk2 tn inn tm vss sky130_fd_pr__nfet_01v8_lvt w={5.08*k} l=0.25 ad={1.47*k} as={1.47*k} pd={10.16*k+0.58} ps={10.16*k+0.58} ; matches xk1

* nmos cascodes
xc1 outn ncas dn vss sky130_fd_pr__nfet_01v8_lvt w={15.0*k} l=0.25 ad={2.175*k} as={3.2625*k} pd={15.0*k+1.16} ps={22.5*k+1.74} ; 4 fingers, shared drains, short for phase at 420 MHz
xc2 outp ncas dp vss sky130_fd_pr__nfet_01v8_lvt w={15.0*k} l=0.25 ad={2.175*k} as={3.2625*k} pd={15.0*k+1.16} ps={22.5*k+1.74} ; matches xc1

* Bleed of 0.3 of the pair current into the cascode sources, a copy of the
* fixed load and its cascode. The output stack then runs at 0.7 of the pair
* current, which gives node B its gain at ss_hot. A larger bleed starves the
* cascode at the 90 uA signal peak at -40 C.
xb1 bp pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w={129.7*k} l=1.0 ad={18.81*k} as={23.51*k} pd={129.7*k+2.32} ps={162.1*k+2.9} ; 8 fingers, fixed load density
xb2 bn pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w={129.7*k} l=1.0 ad={18.81*k} as={23.51*k} pd={129.7*k+2.32} ps={162.1*k+2.9} ; matches xb1
xbq1 dp pcas bp vdd sky130_fd_pr__pfet_01v8_lvt w={28.75*k} l=0.35 ad={4.17*k} as={5.56*k} pd={28.75*k+1.74} ps={38.33*k+2.32} ; 6 fingers, short, little capacitance on dp
xbq2 dn pcas bn vdd sky130_fd_pr__pfet_01v8_lvt w={28.75*k} l=0.35 ad={4.17*k} as={5.56*k} pd={28.75*k+1.74} ps={38.33*k+2.32} ; matches xbq1

* loads, fixed and controlled
xl1 lp pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w={227.0*k} l=1.0 ad={32.91*k} as={41.14*k} pd={227.0*k+2.32} ps={283.8*k+2.9} ; 8 fingers, 0.75 of the stack, Vdsat 0.19 V at ss_hot
xl2 ln pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w={227.0*k} l=1.0 ad={32.91*k} as={41.14*k} pd={227.0*k+2.32} ps={283.8*k+2.9} ; matches xl1
xl3 lp cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w={38.8*k} l=0.5 ad={11.25*k} as={11.25*k} pd={77.6*k+0.58} ps={77.6*k+0.58} ; 0.25 of the stack, mirrors the CMFB diode
xl4 ln cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w={38.8*k} l=0.5 ad={11.25*k} as={11.25*k} pd={77.6*k+0.58} ps={77.6*k+0.58} ; matches xl3

* pmos cascodes
xq1 outp pcas lp vdd sky130_fd_pr__pfet_01v8_lvt w={115.0*k} l=0.6 ad={16.68*k} as={19.45*k} pd={115.0*k+3.48} ps={134.2*k+4.06} ; 12 fingers, shared drains, long for gain at ss_hot
xq2 outn pcas ln vdd sky130_fd_pr__pfet_01v8_lvt w={115.0*k} l=0.6 ad={16.68*k} as={19.45*k} pd={115.0*k+3.48} ps={134.2*k+4.06} ; matches xq1

* wiring on the cascode and tail nodes
cwiredp dp vss 3f
cwiredn dn vss 3f
cwiretm tm vss 4f
cwiretn tn vss 4f

.ends ambgmc_ota
