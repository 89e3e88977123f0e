* ambgmc node sizes

* Node B carries fewer OTA terminals than node A, so its bank is scaled by
* the ratio of the fixed parts (CfB/CfA). CA/CB then holds over every code
* and the damping sets Q through Q = (Gm/Gq) sqrt(CA/CB).
.param wunit_bq1a=11.22 wunit_bq1b=4.018
.param wunit_bq2a=10.24 wunit_bq2b=4.241
.param wunit_bq3a=6.577 wunit_bq3b=4.738

* Damping transconductors, k = Gq/Gm, trimmed for Q at code 7 at tt
.param kq1=3.459 kq2=2.672 kq3=1.229
