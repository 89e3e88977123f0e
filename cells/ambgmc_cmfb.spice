* ambgmc common-mode feedback

.subckt ambgmc_cmfb outp outn vcm cmfb nbias pcas vdd vss n=1

* pair on outp
xa1 sense outp sa vss sky130_fd_pr__nfet_01v8_lvt w={wf_cmpair} l=0.5 m={n} mult={n} ad={0.14*wf_cmpair} as={0.14*wf_cmpair} pd={wf_cmpair+0.28} ps={wf_cmpair+0.28} ; long, CM crossover below the line pole
xa2 cmfb vcm sa vss sky130_fd_pr__nfet_01v8_lvt w={wf_cmpair} l=0.5 m={n} mult={n} ad={0.14*wf_cmpair} as={0.14*wf_cmpair} pd={wf_cmpair+0.28} ps={wf_cmpair+0.28} ; matches xa1

* pair on outn
xb1 sense outn sb vss sky130_fd_pr__nfet_01v8_lvt w={wf_cmpair} l=0.5 m={n} mult={n} ad={0.14*wf_cmpair} as={0.14*wf_cmpair} pd={wf_cmpair+0.28} ps={wf_cmpair+0.28} ; matches xa1
xb2 cmfb vcm sb vss sky130_fd_pr__nfet_01v8_lvt w={wf_cmpair} l=0.5 m={n} mult={n} ad={0.14*wf_cmpair} as={0.14*wf_cmpair} pd={wf_cmpair+0.28} ps={wf_cmpair+0.28} ; matches xa1

* tails
xta sa nbias vss vss sky130_fd_pr__nfet_01v8 w={wf_tail} l=0.5 m={nf_cmtail*n} mult={nf_cmtail*n} ad={0.14*wf_tail} as={0.14*wf_tail} pd={wf_tail+0.28} ps={wf_tail+0.28} ; the cells' tail finger, so its current tracks theirs
xtb sb nbias vss vss sky130_fd_pr__nfet_01v8 w={wf_tail} l=0.5 m={nf_cmtail*n} mult={nf_cmtail*n} ad={0.14*wf_tail} as={0.14*wf_tail} pd={wf_tail+0.28} ps={wf_tail+0.28} ; matches xta

* diode loads, cascoded as the OTAs' loads
* The cascodes hold each diode's drain near the loads' own drain voltage, so
* the controlled loads copy the diode current even where their Vsd is only
* 0.14 V (ss_cold). A plain diode ran at its full Vsg and the loads carried
* 40% less than its mirror ratio.
xds sm sense vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wf_cmdiode} l=0.5 m={nf_cmdiode*n} mult={nf_cmdiode*n} ad={0.14*wf_cmdiode} as={0.14*wf_cmdiode} pd={wf_cmdiode+0.28} ps={wf_cmdiode+0.28} ; balances the sense side
xdsc sense pcas sm vdd sky130_fd_pr__pfet_01v8_lvt w={wf_pcas} l=0.6 m={nf_cmcas*n} mult={nf_cmcas*n} ad={0.14*wf_pcas} as={0.14*wf_pcas} pd={wf_pcas+0.28} ps={wf_pcas+0.28}
xdc cm cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wf_cmdiode} l=0.5 m={nf_cmdiode*n} mult={nf_cmdiode*n} ad={0.14*wf_cmdiode} as={0.14*wf_cmdiode} pd={wf_cmdiode+0.28} ps={wf_cmdiode+0.28} ; controlled load finger
xdcc cmfb pcas cm vdd sky130_fd_pr__pfet_01v8_lvt w={wf_pcas} l=0.6 m={nf_cmcas*n} mult={nf_cmcas*n} ad={0.14*wf_pcas} as={0.14*wf_pcas} pd={wf_pcas+0.28} ps={wf_pcas+0.28} ; PMOS cascode finger

.ends ambgmc_cmfb
