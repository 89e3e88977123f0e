* ambgmc biquad 1, Q 0.51, pole at 1.60 times cut-off

* The CMFB amplifiers drive drivea and driveb, and the OTAs' controlled
* loads sit on cmfba and cmfbb. The filter joins each pair through its loop
* probe, so a testbench can open every common-mode loop in place.
.subckt ambgmc_biquad1 inp inn outp outn code0 code1 code2 code3 vcm nbias pbias ncas pcas cmfba drivea cmfbb driveb vdd vss

* node A: input, feedback and damping currents
xv2i inp inn ap an cmfba nbias pbias ncas pcas vdd vss ambgmc_ota k=1
xfb outn outp ap an cmfba nbias pbias ncas pcas vdd vss ambgmc_ota k=1
xq an ap ap an cmfba nbias pbias ncas pcas vdd vss ambgmc_ota k={kq1}
xcma ap an vcm drivea nbias pcas vdd vss ambgmc_cmfb n={ncm1}
xba ap an code0 code1 code2 code3 vdd vss ambgmc_bank nv={nv_bq1a}

* node B: forward integrator, the biquad output
xfw ap an outp outn cmfbb nbias pbias ncas pcas vdd vss ambgmc_ota k=1
xcmb outp outn vcm driveb nbias pcas vdd vss ambgmc_cmfb n=2
xbb outp outn code0 code1 code2 code3 vdd vss ambgmc_bank nv={nv_bq1b}

* routing between the cells, per side
cwireap ap vss 10f
cwirean an vss 10f
cwirebp outp vss 10f
cwirebn outn vss 10f
.ends ambgmc_biquad1
