* ambgmc varactor bank

* Each bit is a pair of nfet_01v8 inversion-mode varactors, one gate on each
* side of the node. Drain and source of the pair meet on sd_k, which carries
* common mode only, so its driver is never in series with the signal.
* code_k = 1 pulls sd_k to vss (gates at vcm are inverted, high capacitance);
* code_k = 0 lifts it to vdd (depletion, low capacitance).
* Bit k has 2^k times nv fingers on each side.
.subckt ambgmc_bank p n code0 code1 code2 code3 vdd vss nv=8

* bit 0
xv0p sd0 p sd0 vss sky130_fd_pr__nfet_01v8 w={wf_var} l=1 m={nv} mult={nv} ad={0.14*wf_var} as={0.14*wf_var} pd={wf_var+0.28} ps={wf_var+0.28}
xv0n sd0 n sd0 vss sky130_fd_pr__nfet_01v8 w={wf_var} l=1 m={nv} mult={nv} ad={0.14*wf_var} as={0.14*wf_var} pd={wf_var+0.28} ps={wf_var+0.28}
xd0n sd0 code0 vss vss sky130_fd_pr__nfet_01v8 w={wf_drvn} l=0.15 m=1 mult=1 ad={0.14*wf_drvn} as={0.14*wf_drvn} pd={wf_drvn+0.28} ps={wf_drvn+0.28}
xd0p sd0 code0 vdd vdd sky130_fd_pr__pfet_01v8 w={wf_drvp} l=0.15 m=1 mult=1 ad={0.14*wf_drvp} as={0.14*wf_drvp} pd={wf_drvp+0.28} ps={wf_drvp+0.28}

* bit 1
xv1p sd1 p sd1 vss sky130_fd_pr__nfet_01v8 w={wf_var} l=1 m={2*nv} mult={2*nv} ad={0.14*wf_var} as={0.14*wf_var} pd={wf_var+0.28} ps={wf_var+0.28}
xv1n sd1 n sd1 vss sky130_fd_pr__nfet_01v8 w={wf_var} l=1 m={2*nv} mult={2*nv} ad={0.14*wf_var} as={0.14*wf_var} pd={wf_var+0.28} ps={wf_var+0.28}
xd1n sd1 code1 vss vss sky130_fd_pr__nfet_01v8 w={wf_drvn} l=0.15 m=2 mult=2 ad={0.14*wf_drvn} as={0.14*wf_drvn} pd={wf_drvn+0.28} ps={wf_drvn+0.28}
xd1p sd1 code1 vdd vdd sky130_fd_pr__pfet_01v8 w={wf_drvp} l=0.15 m=2 mult=2 ad={0.14*wf_drvp} as={0.14*wf_drvp} pd={wf_drvp+0.28} ps={wf_drvp+0.28}

* bit 2
xv2p sd2 p sd2 vss sky130_fd_pr__nfet_01v8 w={wf_var} l=1 m={4*nv} mult={4*nv} ad={0.14*wf_var} as={0.14*wf_var} pd={wf_var+0.28} ps={wf_var+0.28}
xv2n sd2 n sd2 vss sky130_fd_pr__nfet_01v8 w={wf_var} l=1 m={4*nv} mult={4*nv} ad={0.14*wf_var} as={0.14*wf_var} pd={wf_var+0.28} ps={wf_var+0.28}
xd2n sd2 code2 vss vss sky130_fd_pr__nfet_01v8 w={wf_drvn} l=0.15 m=4 mult=4 ad={0.14*wf_drvn} as={0.14*wf_drvn} pd={wf_drvn+0.28} ps={wf_drvn+0.28}
xd2p sd2 code2 vdd vdd sky130_fd_pr__pfet_01v8 w={wf_drvp} l=0.15 m=4 mult=4 ad={0.14*wf_drvp} as={0.14*wf_drvp} pd={wf_drvp+0.28} ps={wf_drvp+0.28}

* bit 3
xv3p sd3 p sd3 vss sky130_fd_pr__nfet_01v8 w={wf_var} l=1 m={8*nv} mult={8*nv} ad={0.14*wf_var} as={0.14*wf_var} pd={wf_var+0.28} ps={wf_var+0.28}
xv3n sd3 n sd3 vss sky130_fd_pr__nfet_01v8 w={wf_var} l=1 m={8*nv} mult={8*nv} ad={0.14*wf_var} as={0.14*wf_var} pd={wf_var+0.28} ps={wf_var+0.28}
xd3n sd3 code3 vss vss sky130_fd_pr__nfet_01v8 w={wf_drvn} l=0.15 m=8 mult=8 ad={0.14*wf_drvn} as={0.14*wf_drvn} pd={wf_drvn+0.28} ps={wf_drvn+0.28}
xd3p sd3 code3 vdd vdd sky130_fd_pr__pfet_01v8 w={wf_drvp} l=0.15 m=8 mult=8 ad={0.14*wf_drvp} as={0.14*wf_drvp} pd={wf_drvp+0.28} ps={wf_drvp+0.28}

* wiring across the bank, per side
cwirep p vss 6f
cwiren n vss 6f
.ends ambgmc_bank
