* ambgmc node sizes

* Bank unit widths scale as 1/(w0/wc) of each biquad
.param wunit_bq1a=8.4 wunit_bq1b=8.4
.param wunit_bq2a=8.0 wunit_bq2b=8.0
.param wunit_bq3a=7.1 wunit_bq3b=7.1

* Damping transconductors, k = Gq/Gm
.param kq1=1.96 kq2=1.64 kq3=0.977
