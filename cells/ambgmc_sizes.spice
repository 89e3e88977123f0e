* ambgmc finger table and node sizes

* Every MOSFET is one drawn finger of width wf_ROLE with nf_ROLE copies for
* one unit cell (k = 1), written as m copies with the kit's mult set to the
* same count. Each width lies inside a bin of the kit's models and at least
* 10% from its edges (nfet_01v8_lvt 1, 3, 5, 7 um; nfet_01v8 and
* pfet_01v8_lvt 0.55, 1, 3, 5, 7 um), and the bias replicas use the finger
* of the device that they copy. layout/ambgmc_biquad3.py draws from the
* same table.
*
* | Role              | Device        | L    | Finger | Per unit |
* |-------------------|---------------|------|--------|----------|
* | input pair        | nfet_01v8_lvt | 0.25 | 2.6    | 8        |
* | degeneration      | nfet_01v8_lvt | 0.25 | 1.78   | 4        |
* | tail              | nfet_01v8     | 0.5  | 3.69   | 40       |
* | NMOS cascode      | nfet_01v8_lvt | 0.25 | 1.875  | 8        |
* | bleed             | pfet_01v8_lvt | 1.0  | 8.1    | 12       |
* | bleed cascode     | pfet_01v8_lvt | 0.35 | 3.6    | 8        |
* | fixed load        | pfet_01v8_lvt | 1.0  | 8.1    | 28       |
* | controlled load   | pfet_01v8_lvt | 0.5  | 9.7    | 4        |
* | PMOS cascode      | pfet_01v8_lvt | 0.6  | 9.6    | 12       |
* | CMFB pair         | nfet_01v8_lvt | 0.5  | 1.5    | 1 per n  |
* | CMFB tail         | nfet_01v8     | 0.5  | 3.69   | 5 per n  |
* | CMFB diode        | pfet_01v8_lvt | 0.5  | 9.7    | 3 per n  |
* | CMFB cascode      | pfet_01v8_lvt | 0.6  | 9.6    | 2 per n  |
* | varactor          | nfet_01v8     | 1.0  | 0.8    | nv, bank |
* | sd driver, n      | nfet_01v8     | 0.15 | 0.75   | 2^bit    |
* | sd driver, p      | pfet_01v8     | 0.15 | 1.5    | 2^bit    |
.param wf_pair=2.6 nf_pair=8
.param wf_degen=1.78 nf_degen=4
.param wf_tail=3.69 nf_tail=40
.param wf_ncas=1.875 nf_ncas=8
.param wf_bleed=8.1 nf_bleed=12
.param wf_bcas=3.6 nf_bcas=8
.param wf_fixed=8.1 nf_fixed=28
.param wf_ctrl=9.7 nf_ctrl=4
.param wf_pcas=9.6 nf_pcas=12
.param wf_cmpair=1.5 nf_cmtail=5 wf_cmdiode=9.7 nf_cmdiode=3 nf_cmcas=2
.param wf_var=0.8 wf_drvn=0.75 wf_drvp=1.5

* Damping transconductors, k = Gq/Gm, as finger counts. Every count of the
* unit cell is a multiple of four, so each k below gives whole fingers.
.param kq1=3.5 kq2=2.75 kq3=1.25

* CMFB units on node A, one more than the unit count that it serves, which
* raises the line pole for phase margin at ff_hot (node B and the I2V have
* two and five)
.param ncm1=7 ncm2=6 ncm3=4

* Varactor fingers of bit 0 on each node (bit k has 2^k times as many).
* Node B carries fewer OTA terminals than node A, so its bank is the smaller
* by the ratio of the fixed parts, and CA/CB holds over the codes.
.param nv_bq1a=17 nv_bq1b=6
.param nv_bq2a=15 nv_bq2b=6
.param nv_bq3a=11 nv_bq3b=7
