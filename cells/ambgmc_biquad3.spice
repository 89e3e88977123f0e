* ambgmc biquad 3, Q 1.02, pole at 1.91 times cut-off

.subckt ambgmc_biquad3 inp inn outp outn code0 code1 code2 code3 vcm nbias pbias ncas pcas vdd vss

* node A: input, feedback and damping currents
xv2i inp inn ap an cmfba nbias pbias ncas pcas vdd vss ambgmc_ota k=1
xfb outn outp ap an cmfba nbias pbias ncas pcas vdd vss ambgmc_ota k=1
xq an ap ap an cmfba nbias pbias ncas pcas vdd vss ambgmc_ota k={kq3}
xcma ap an vcm cmfba nbias vdd vss ambgmc_cmfb n={2+kq3}
xba ap an code0 code1 code2 code3 vdd vss ambgmc_bank wunit={wunit_bq3a}

* node B: forward integrator, the biquad output
xfw ap an outp outn cmfbb nbias pbias ncas pcas vdd vss ambgmc_ota k=1
xcmb outp outn vcm cmfbb nbias vdd vss ambgmc_cmfb n=1
xbb outp outn code0 code1 code2 code3 vdd vss ambgmc_bank wunit={wunit_bq3b}

.ends ambgmc_biquad3
