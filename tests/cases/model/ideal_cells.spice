* ambgmc ideal cells

* transconductor per unit k, output sign +1 or -1
.param ota_gm=1.2m ota_sign=1
.param ota_go=7u ota_cin=30f ota_cout=50f ota_c3=-2 ota_fp=2g

* common-mode sense capacitance per unit n, bank capacitance per varactor finger of bit 0
.param cmfb_c=8f bank_fixed=30f bank_step=6f

.subckt ambgmc_bias vcm vtop vbot vref nbias pbias ncas pcas ibias vdd vss
vvcm vcm vss 1.1
vvtop vtop vss 1.15
vvbot vbot vss 1.05
vvref vref vss 0.1
vnbias nbias vss 0.6
vpbias pbias vss 1.2
vncas ncas vss 1.5
vpcas pcas vss 0.6
vibias ibias vss 1.0
.ends ambgmc_bias

.subckt ambgmc_gmloop rext vcm vtop vbot vref nctl nbias pbias ncas pcas ibias vdd vss
rrext rext vss 1meg
rvcm vcm vss 1meg
rvtop vtop vss 1meg
rvbot vbot vss 1meg
rvref vref vss 1meg
rnctl nctl vss 1meg
rnbias nbias vss 1meg
rpbias pbias vss 1meg
rncas ncas vss 1meg
rpcas pcas vss 1meg
ribias ibias vss 1meg
rvdd vdd vss 1meg
.ends ambgmc_gmloop

.subckt ambgmc_ota inp inn outp outn cmfb nbias pbias ncas pcas vdd vss k=1

* cubic input characteristic into a single pole (1 ohm and 1/(2 pi fp))
bx vss x i=v(inp,inn) + {ota_c3}*v(inp,inn)*v(inp,inn)*v(inp,inn)
rx x vss 1
cx x vss {1/(2*3.141592653589793*ota_fp)}

* half of k Gm x into outp, half out of outn
gp vss outp x vss {0.5*k*ota_sign*ota_gm}
gn outn vss x vss {0.5*k*ota_sign*ota_gm}

* output conductance and capacitances, per side
rop outp vss {1/(k*ota_go)}
ron outn vss {1/(k*ota_go)}
cop outp vss {k*ota_cout}
con outn vss {k*ota_cout}
cip inp vss {k*ota_cin}
cin inn vss {k*ota_cin}
.ends ambgmc_ota

.subckt ambgmc_cmfb outp outn vcm cmfb nbias pcas vdd vss n=1
csp outp vss {n*cmfb_c}
csn outn vss {n*cmfb_c}
rcmfb cmfb vss 1k
.ends ambgmc_cmfb

.subckt ambgmc_bank p n code0 code1 code2 code3 vdd vss nv=8
* code pins against half the supply
rhalfa vdd half 100k
rhalfb half vss 100k

* fixed part, per side
cfixp p vss {bank_fixed*nv}
cfixn n vss {bank_fixed*nv}

* binary bits, per side
* Each switch is a 1 S conductance in a B source, because the sw element of
* ngspice stays open in an ac sweep.
cb0p p m0p {bank_step*nv}
cb0n n m0n {bank_step*nv}
b0p m0p vss i=v(m0p)*(1e-12 + u(v(code0) - v(half)))
b0n m0n vss i=v(m0n)*(1e-12 + u(v(code0) - v(half)))
cb1p p m1p {2*bank_step*nv}
cb1n n m1n {2*bank_step*nv}
b1p m1p vss i=v(m1p)*(1e-12 + u(v(code1) - v(half)))
b1n m1n vss i=v(m1n)*(1e-12 + u(v(code1) - v(half)))
cb2p p m2p {4*bank_step*nv}
cb2n n m2n {4*bank_step*nv}
b2p m2p vss i=v(m2p)*(1e-12 + u(v(code2) - v(half)))
b2n m2n vss i=v(m2n)*(1e-12 + u(v(code2) - v(half)))
cb3p p m3p {8*bank_step*nv}
cb3n n m3n {8*bank_step*nv}
b3p m3p vss i=v(m3p)*(1e-12 + u(v(code3) - v(half)))
b3n m3n vss i=v(m3n)*(1e-12 + u(v(code3) - v(half)))

* wire estimate, which the characterisation drops
cwirep p vss 400f
.ends ambgmc_bank
