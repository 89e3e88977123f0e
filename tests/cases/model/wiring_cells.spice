* ambgmc wiring case

.subckt ambgmc_chain inp inn outp outn code0 code1 code2 code3 vcm nbias pbias ncas pcas vdd vss
xbq1 inp inn b1p b1n code0 code1 code2 code3 vcm nbias pbias ncas pcas vdd vss ambgmc_biquad1
xbq2 b1p b1n b2p b2n code0 code1 code2 code3 vcm nbias pbias ncas pcas vdd vss ambgmc_biquad2
xbq3 b2p b2n b3p b3n code0 code1 code2 code3 vcm nbias pbias ncas pcas vdd vss ambgmc_biquad3
xi2v b3p b3n outp outn cmfbo nbias pbias ncas pcas vdd vss ambgmc_ota k=2
cwireop outp vss 10f
.ends ambgmc_chain

* node B bank turned round, so its p side is on outn
.subckt ambgmc_biquad1 inp inn outp outn code0 code1 code2 code3 vcm nbias pbias ncas pcas vdd vss
xv2i inp inn ap an cmfba nbias pbias ncas pcas vdd vss ambgmc_ota k=1
xba ap an code0 code1 code2 code3 vdd vss ambgmc_bank wunit={wunit_bq1a}
xbb outn outp code0 code1 code2 code3 vdd vss ambgmc_bank wunit={wunit_bq1b}
cwireap ap vss 10f
cwireab ap an 2f
cwirebp outp vcm 7f
.ends ambgmc_biquad1

* mid is local, so both its wires go to ac ground
.subckt ambgmc_biquad2 inp inn outp outn code0 code1 code2 code3 vcm nbias pbias ncas pcas vdd vss
xba ap an code0 code1 code2 code3 vdd vss ambgmc_bank wunit={wunit_bq2a}
cwireap ap mid 3f
cwiremid mid vss 5f
.ends ambgmc_biquad2

.subckt ambgmc_biquad3 inp inn outp outn code0 code1 code2 code3 vcm nbias pbias ncas pcas vdd vss
xbb outp outn code0 code1 code2 code3 vdd vss ambgmc_bank wunit={wunit_bq3b}
.ends ambgmc_biquad3

* unequal wires per side, and a device capacitor that is no estimate
.subckt ambgmc_bank p n code0 code1 code2 code3 vdd vss wunit=8
cvarp p vss 100f
cwirep p vss 6f
cwiren n vss 4f
.ends ambgmc_bank

* transconductor wires stay in its own characterisation
.subckt ambgmc_ota inp inn outp outn cmfb nbias pbias ncas pcas vdd vss k=1
cwiredp dp vss 3f
cwireout outp vss 20f
.ends ambgmc_ota
