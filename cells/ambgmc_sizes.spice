* ambgmc node sizes

* Node B carries fewer OTA terminals than node A, so its bank is scaled by
* the ratio of the fixed parts (CfB/CfA). CA/CB then holds over every code
* and the damping sets Q through Q = (Gm/Gq) sqrt(CA/CB).
.param wunit_bq1a=12.454 wunit_bq1b=4.393
.param wunit_bq2a=11.366 wunit_bq2b=4.624
.param wunit_bq3a=7.300 wunit_bq3b=5.076

* Damping transconductors, k = Gq/Gm, trimmed for Q at code 7 at tt
.param kq1=3.463 kq2=2.678 kq3=1.238
