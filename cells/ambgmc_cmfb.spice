* ambgmc common-mode feedback

.subckt ambgmc_cmfb outp outn vcm cmfb nbias vdd vss n=1

* pair on outp
xa1 sense outp sa vss sky130_fd_pr__nfet_01v8_lvt w={1.5*n} l=0.5 ad={0.435*n} as={0.435*n} pd={3.0*n+0.58} ps={3.0*n+0.58} ; long, CM crossover below the line pole
xa2 cmfb vcm sa vss sky130_fd_pr__nfet_01v8_lvt w={1.5*n} l=0.5 ad={0.435*n} as={0.435*n} pd={3.0*n+0.58} ps={3.0*n+0.58} ; matches xa1

* pair on outn
xb1 sense outn sb vss sky130_fd_pr__nfet_01v8_lvt w={1.5*n} l=0.5 ad={0.435*n} as={0.435*n} pd={3.0*n+0.58} ps={3.0*n+0.58} ; matches xa1
xb2 cmfb vcm sb vss sky130_fd_pr__nfet_01v8_lvt w={1.5*n} l=0.5 ad={0.435*n} as={0.435*n} pd={3.0*n+0.58} ps={3.0*n+0.58} ; matches xa1

* tails
xta sa nbias vss vss sky130_fd_pr__nfet_01v8 w={8.2*n} l=0.5 ad={2.38*n} as={2.38*n} pd={16.4*n+0.58} ps={16.4*n+0.58} ; half a core current per unit served
xtb sb nbias vss vss sky130_fd_pr__nfet_01v8 w={8.2*n} l=0.5 ad={2.38*n} as={2.38*n} pd={16.4*n+0.58} ps={16.4*n+0.58} ; matches xta

* diode loads
xds sense sense vdd vdd sky130_fd_pr__pfet_01v8_lvt w={28.0*n} l=0.5 ad={8.12*n} as={8.12*n} pd={56.0*n+0.58} ps={56.0*n+0.58} ; balances the sense side
xdc cmfb cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w={28.0*n} l=0.5 ad={8.12*n} as={8.12*n} pd={56.0*n+0.58} ps={56.0*n+0.58} ; controlled load density, L 0.5 so the loads track it at -40 C

.ends ambgmc_cmfb
