* ambgmc biquad 3, Q 1.02, pole at 1.91 times cut-off

* The CMFB amplifiers drive drivea and driveb, and the OTAs' controlled
* loads sit on cmfba and cmfbb. The filter joins each pair through its loop
* probe, so a testbench can open every common-mode loop in place.
.subckt ambgmc_biquad3 inp inn outp outn code0 code1 code2 code3 vcm nbias pbias ncas pcas cmfba drivea cmfbb driveb vdd vss

* node A: input, feedback and damping currents
xv2i inp inn ap an cmfba nbias pbias ncas pcas vdd vss ambgmc_ota k=1
xfb outn outp ap an cmfba nbias pbias ncas pcas vdd vss ambgmc_ota k=1
xq an ap ap an cmfba nbias pbias ncas pcas vdd vss ambgmc_ota k={kq3}
xcma ap an vcm drivea nbias pcas vdd vss ambgmc_cmfb n={ncm3}
xba ap an code0 code1 code2 code3 vdd vss ambgmc_bank nv={nv_bq3a}

* node B: forward integrator, the biquad output
xfw ap an outp outn cmfbb nbias pbias ncas pcas vdd vss ambgmc_ota k=1
xcmb outp outn vcm driveb nbias pcas vdd vss ambgmc_cmfb n=2
xbb outp outn code0 code1 code2 code3 vdd vss ambgmc_bank nv={nv_bq3b}
.ends ambgmc_biquad3
