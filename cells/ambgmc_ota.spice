* ambgmc unit transconductor

.subckt ambgmc_ota inp inn outp outn cmfb nbias pbias ncas pcas vdd vss k=1

* input pair, split tails
xm1 dn inp tm vss sky130_fd_pr__nfet_01v8_lvt w={wf_pair} l=0.25 m={nf_pair*k} mult={nf_pair*k} ad={0.14*wf_pair} as={0.14*wf_pair} pd={wf_pair+0.28} ps={wf_pair+0.28} ; short, keeps the gate low at ss_hot
xm2 dp inn tn vss sky130_fd_pr__nfet_01v8_lvt w={wf_pair} l=0.25 m={nf_pair*k} mult={nf_pair*k} ad={0.14*wf_pair} as={0.14*wf_pair} pd={wf_pair+0.28} ps={wf_pair+0.28} ; matches xm1
xt1 tm nbias vss vss sky130_fd_pr__nfet_01v8 w={wf_tail} l=0.5 m={nf_tail*k} mult={nf_tail*k} ad={0.14*wf_tail} as={0.14*wf_tail} pd={wf_tail+0.28} ps={wf_tail+0.28} ; wide, out of triode at ss_hot where the pair's Vgs leaves it the least room
xt2 tn nbias vss vss sky130_fd_pr__nfet_01v8 w={wf_tail} l=0.5 m={nf_tail*k} mult={nf_tail*k} ad={0.14*wf_tail} as={0.14*wf_tail} pd={wf_tail+0.28} ps={wf_tail+0.28} ; matches xt1

* Cross-gated triode degeneration. The pair to triode width ratio of 2.92
* sets the third-order null for -40 C. Gm at the Gm loop's 100 mV point then
* stays within 2% of small-signal Gm at every corner.
xk1 tm inp tn vss sky130_fd_pr__nfet_01v8_lvt w={wf_degen} l=0.25 m={nf_degen*k} mult={nf_degen*k} ad={0.14*wf_degen} as={0.14*wf_degen} pd={wf_degen+0.28} ps={wf_degen+0.28} ; short, flat null over corners
xk2 tn inn tm vss sky130_fd_pr__nfet_01v8_lvt w={wf_degen} l=0.25 m={nf_degen*k} mult={nf_degen*k} ad={0.14*wf_degen} as={0.14*wf_degen} pd={wf_degen+0.28} ps={wf_degen+0.28} ; matches xk1

* nmos cascodes
xc1 outn ncas dn vss sky130_fd_pr__nfet_01v8_lvt w={wf_ncas} l=0.25 m={nf_ncas*k} mult={nf_ncas*k} ad={0.14*wf_ncas} as={0.14*wf_ncas} pd={wf_ncas+0.28} ps={wf_ncas+0.28} ; short for phase at 420 MHz
xc2 outp ncas dp vss sky130_fd_pr__nfet_01v8_lvt w={wf_ncas} l=0.25 m={nf_ncas*k} mult={nf_ncas*k} ad={0.14*wf_ncas} as={0.14*wf_ncas} pd={wf_ncas+0.28} ps={wf_ncas+0.28} ; matches xc1

* Bleed of a quarter of the pair current into the cascode sources, a copy of
* the fixed load and its cascode. The output stack then runs at 0.75 of the
* pair current, which gives node B its gain at ss_hot. A third starved the
* NMOS cascode at the signal peak at -40 C and cost 3 dB of THD at ff_cold.
xb1 bp pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wf_bleed} l=1.0 m={nf_bleed*k} mult={nf_bleed*k} ad={0.14*wf_bleed} as={0.14*wf_bleed} pd={wf_bleed+0.28} ps={wf_bleed+0.28} ; fixed load density
xb2 bn pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wf_bleed} l=1.0 m={nf_bleed*k} mult={nf_bleed*k} ad={0.14*wf_bleed} as={0.14*wf_bleed} pd={wf_bleed+0.28} ps={wf_bleed+0.28} ; matches xb1
xbq1 dp pcas bp vdd sky130_fd_pr__pfet_01v8_lvt w={wf_bcas} l=0.35 m={nf_bcas*k} mult={nf_bcas*k} ad={0.14*wf_bcas} as={0.14*wf_bcas} pd={wf_bcas+0.28} ps={wf_bcas+0.28} ; short, little capacitance on dp
xbq2 dn pcas bn vdd sky130_fd_pr__pfet_01v8_lvt w={wf_bcas} l=0.35 m={nf_bcas*k} mult={nf_bcas*k} ad={0.14*wf_bcas} as={0.14*wf_bcas} pd={wf_bcas+0.28} ps={wf_bcas+0.28} ; matches xbq1

* loads, fixed and controlled
xl1 lp pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wf_fixed} l=1.0 m={nf_fixed*k} mult={nf_fixed*k} ad={0.14*wf_fixed} as={0.14*wf_fixed} pd={wf_fixed+0.28} ps={wf_fixed+0.28} ; 0.75 of the stack, Vdsat 0.19 V at ss_hot
xl2 ln pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wf_fixed} l=1.0 m={nf_fixed*k} mult={nf_fixed*k} ad={0.14*wf_fixed} as={0.14*wf_fixed} pd={wf_fixed+0.28} ps={wf_fixed+0.28} ; matches xl1
xl3 lp cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wf_ctrl} l=0.5 m={nf_ctrl*k} mult={nf_ctrl*k} ad={0.14*wf_ctrl} as={0.14*wf_ctrl} pd={wf_ctrl+0.28} ps={wf_ctrl+0.28} ; 0.25 of the stack, mirrors the CMFB diode
xl4 ln cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wf_ctrl} l=0.5 m={nf_ctrl*k} mult={nf_ctrl*k} ad={0.14*wf_ctrl} as={0.14*wf_ctrl} pd={wf_ctrl+0.28} ps={wf_ctrl+0.28} ; matches xl3

* pmos cascodes
xq1 outp pcas lp vdd sky130_fd_pr__pfet_01v8_lvt w={wf_pcas} l=0.6 m={nf_pcas*k} mult={nf_pcas*k} ad={0.14*wf_pcas} as={0.14*wf_pcas} pd={wf_pcas+0.28} ps={wf_pcas+0.28} ; long for gain at ss_hot
xq2 outn pcas ln vdd sky130_fd_pr__pfet_01v8_lvt w={wf_pcas} l=0.6 m={nf_pcas*k} mult={nf_pcas*k} ad={0.14*wf_pcas} as={0.14*wf_pcas} pd={wf_pcas+0.28} ps={wf_pcas+0.28} ; matches xq1

* wiring on the cascode and tail nodes
cwiredp dp vss 3f
cwiredn dn vss 3f
cwiretm tm vss 4f
cwiretn tn vss 4f

.ends ambgmc_ota
