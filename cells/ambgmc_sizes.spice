* ambgmc node sizes

* Node B carries fewer OTA terminals than node A, so its bank is scaled by
* the ratio of the fixed parts (CfB/CfA). CA/CB then holds over every code
* and the damping sets Q through Q = (Gm/Gq) sqrt(CA/CB).
* All six are 1.10 times the widths that put code 15 at 97 MHz at tt, so
* code 15 sits near 90 MHz and a cell Gm 9% high still reaches 100 MHz.
.param wunit_bq1a=13.699 wunit_bq1b=4.832
.param wunit_bq2a=12.503 wunit_bq2b=5.086
.param wunit_bq3a=8.030 wunit_bq3b=5.584

* Damping transconductors, k = Gq/Gm, trimmed for Q at code 7 at tt
.param kq1=3.463 kq2=2.678 kq3=1.238
