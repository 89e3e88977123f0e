* ambgmc unit transconductor

.subckt ambgmc_ota inp inn outp outn cmfb nbias pbias ncas pcas vdd vss k=1

* main pair
xm1 dn inp tm vss sky130_fd_pr__nfet_01v8_lvt w={14.0*k} l=0.5 ad={4.06*k} as={4.06*k} pd={28.0*k+0.58} ps={28.0*k+0.58} ; 3.5 core units, gm near 1.6 mS
xm2 dp inn tm vss sky130_fd_pr__nfet_01v8_lvt w={14.0*k} l=0.5 ad={4.06*k} as={4.06*k} pd={28.0*k+0.58} ps={28.0*k+0.58} ; matches xm1

* cross-coupled cancelling pair
xa1 dp inp ta vss sky130_fd_pr__nfet_01v8_lvt w={7.0*k} l=0.5 ad={2.03*k} as={2.03*k} pd={14.0*k+0.58} ps={14.0*k+0.58} ; half the main W at 1/8 current, HD3 null
xa2 dn inn ta vss sky130_fd_pr__nfet_01v8_lvt w={7.0*k} l=0.5 ad={2.03*k} as={2.03*k} pd={14.0*k+0.58} ps={14.0*k+0.58} ; matches xa1

* tails
xt1 tm nbias vss vss sky130_fd_pr__nfet_01v8 w={104.6*k} l=0.5 ad={30.33*k} as={30.33*k} pd={209.2*k+0.58} ps={209.2*k+0.58} ; wide and long for a low Vdsat
xt2 ta nbias vss vss sky130_fd_pr__nfet_01v8 w={13.1*k} l=0.5 ad={3.8*k} as={3.8*k} pd={26.2*k+0.58} ps={26.2*k+0.58} ; 1/8 of xt1

* nmos cascodes
xc1 outn ncas dn vss sky130_fd_pr__nfet_01v8_lvt w={21.0*k} l=0.25 ad={3.045*k} as={4.5675*k} pd={21.0*k+1.16} ps={31.5*k+1.74} ; 4 fingers, shared drains, short for phase at 420 MHz
xc2 outp ncas dp vss sky130_fd_pr__nfet_01v8_lvt w={21.0*k} l=0.25 ad={3.045*k} as={4.5675*k} pd={21.0*k+1.16} ps={31.5*k+1.74} ; matches xc1

* loads, fixed and controlled
xl1 lp pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w={94.8*k} l=0.7 ad={27.49*k} as={27.49*k} pd={189.6*k+0.58} ps={189.6*k+0.58} ; fixed 0.7 of the load current
xl2 ln pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w={94.8*k} l=0.7 ad={27.49*k} as={27.49*k} pd={189.6*k+0.58} ps={189.6*k+0.58} ; matches xl1
xl3 lp cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w={20.8*k} l=0.35 ad={6.03*k} as={6.03*k} pd={41.6*k+0.58} ps={41.6*k+0.58} ; controlled 0.3, short for the cmfb line pole
xl4 ln cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w={20.8*k} l=0.35 ad={6.03*k} as={6.03*k} pd={41.6*k+0.58} ps={41.6*k+0.58} ; matches xl3

* pmos cascodes
xq1 outp pcas lp vdd sky130_fd_pr__pfet_01v8_lvt w={90.0*k} l=0.5 ad={13.05*k} as={15.66*k} pd={90.0*k+2.9} ps={108.0*k+3.48} ; 10 fingers, shared drains, wide for headroom at ss_hot
xq2 outn pcas ln vdd sky130_fd_pr__pfet_01v8_lvt w={90.0*k} l=0.5 ad={13.05*k} as={15.66*k} pd={90.0*k+2.9} ps={108.0*k+3.48} ; matches xq1

* wiring on the cascode and tail nodes
cwiredp dp vss 3f
cwiredn dn vss 3f
cwiretm tm vss 4f

.ends ambgmc_ota
