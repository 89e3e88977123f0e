* ambgmc varactor bank

* Each bit is a pair of nfet_01v8 inversion-mode varactors, one gate on each
* side of the node. Drain and source of the pair meet on sd_k, which carries
* common mode only, so its driver is never in series with the signal.
* code_k = 1 pulls sd_k to vss (gates at vcm are inverted, high capacitance);
* code_k = 0 lifts it to vdd (depletion, low capacitance).
* Measured at L = 1 um: 7.9 fF/um on, 1.9 fF/um off, at tt, ss_cold and ff_hot.
.subckt ambgmc_bank p n code0 code1 code2 code3 vdd vss wunit=8

* bit 0
xv0p sd0 p sd0 vss sky130_fd_pr__nfet_01v8 w={wunit} l=1 ad={0.29*wunit} as={0.29*wunit} pd={2*wunit+0.58} ps={2*wunit+0.58}
xv0n sd0 n sd0 vss sky130_fd_pr__nfet_01v8 w={wunit} l=1 ad={0.29*wunit} as={0.29*wunit} pd={2*wunit+0.58} ps={2*wunit+0.58}
xd0n sd0 code0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd0p sd0 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 1
xv1p sd1 p sd1 vss sky130_fd_pr__nfet_01v8 w={2*wunit} l=1 ad={0.58*wunit} as={0.58*wunit} pd={4*wunit+0.58} ps={4*wunit+0.58}
xv1n sd1 n sd1 vss sky130_fd_pr__nfet_01v8 w={2*wunit} l=1 ad={0.58*wunit} as={0.58*wunit} pd={4*wunit+0.58} ps={4*wunit+0.58}
xd1n sd1 code1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd1p sd1 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit 2
xv2p sd2 p sd2 vss sky130_fd_pr__nfet_01v8 w={4*wunit} l=1 ad={1.16*wunit} as={1.16*wunit} pd={8*wunit+0.58} ps={8*wunit+0.58}
xv2n sd2 n sd2 vss sky130_fd_pr__nfet_01v8 w={4*wunit} l=1 ad={1.16*wunit} as={1.16*wunit} pd={8*wunit+0.58} ps={8*wunit+0.58}
xd2n sd2 code2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd2p sd2 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bit 3
xv3p sd3 p sd3 vss sky130_fd_pr__nfet_01v8 w={8*wunit} l=1 ad={2.32*wunit} as={2.32*wunit} pd={16*wunit+0.58} ps={16*wunit+0.58}
xv3n sd3 n sd3 vss sky130_fd_pr__nfet_01v8 w={8*wunit} l=1 ad={2.32*wunit} as={2.32*wunit} pd={16*wunit+0.58} ps={16*wunit+0.58}
xd3n sd3 code3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd3p sd3 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* wiring across the bank, per side
cwirep p vss 6f
cwiren n vss 6f
.ends ambgmc_bank
