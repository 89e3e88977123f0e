* ambgmc behavioural model

* Pins as the transistor filter. Load the OSDI models of ambgmc_ota.va and
* ambgmc_bank.va and one parameter set (model/params/CORNER.spice) first.
.subckt ambgmc_model inp inn outp outn code0 code1 code2 code3 rext vcm vdd vss

* common-mode reference at the corner's vcm
* rext is not modelled, because the Gm loop that it sets is held in gm.
vvcm vcm vss {vcm_v}

* biquad 1, node A: input, feedback and damping
nv2i1 inp inn a1p a1n vcm ambgmc_gm_unit k=1
nfb1 b1n b1p a1p a1n vcm ambgmc_gm_unit k=1
nq1 a1n a1p a1p a1n vcm ambgmc_gm_q1 k={kq1}
nba1 a1p a1n code0 code1 code2 code3 vdd vss ambgmc_bank_bq1a
ccma1p a1p vcm {ccmfb*ncm1}
ccma1n a1n vcm {ccmfb*ncm1}

* biquad 1, node B
nfw1 a1p a1n b1p b1n vcm ambgmc_gm_unit k=1
nbb1 b1p b1n code0 code1 code2 code3 vdd vss ambgmc_bank_bq1b
ccmb1p b1p vcm {2*ccmfb}
ccmb1n b1n vcm {2*ccmfb}

* biquad 2, node A
nv2i2 b1p b1n a2p a2n vcm ambgmc_gm_unit k=1
nfb2 b2n b2p a2p a2n vcm ambgmc_gm_unit k=1
nq2 a2n a2p a2p a2n vcm ambgmc_gm_q2 k={kq2}
nba2 a2p a2n code0 code1 code2 code3 vdd vss ambgmc_bank_bq2a
ccma2p a2p vcm {ccmfb*ncm2}
ccma2n a2n vcm {ccmfb*ncm2}

* biquad 2, node B
nfw2 a2p a2n b2p b2n vcm ambgmc_gm_unit k=1
nbb2 b2p b2n code0 code1 code2 code3 vdd vss ambgmc_bank_bq2b
ccmb2p b2p vcm {2*ccmfb}
ccmb2n b2n vcm {2*ccmfb}

* biquad 3, node A
nv2i3 b2p b2n a3p a3n vcm ambgmc_gm_unit k=1
nfb3 b3n b3p a3p a3n vcm ambgmc_gm_unit k=1
nq3 a3n a3p a3p a3n vcm ambgmc_gm_q3 k={kq3}
nba3 a3p a3n code0 code1 code2 code3 vdd vss ambgmc_bank_bq3a
ccma3p a3p vcm {ccmfb*ncm3}
ccma3n a3n vcm {ccmfb*ncm3}

* biquad 3, node B
nfw3 a3p a3n b3p b3n vcm ambgmc_gm_unit k=1
nbb3 b3p b3n code0 code1 code2 code3 vdd vss ambgmc_bank_bq3b
ccmb3p b3p vcm {2*ccmfb}
ccmb3n b3n vcm {2*ccmfb}

* I2V into its gm load
ni2v b3p b3n outp outn vcm ambgmc_gm_i2v k=2
nload outn outp outp outn vcm ambgmc_gm_i2v k=2
ccmop outp vcm {5*ccmfb}
ccmon outn vcm {5*ccmfb}

* wiring of the characterised netlist
xwire inp inn a1p a1n b1p b1n a2p a2n b2p b2n a3p a3n b3p b3n outp outn vcm ambgmc_model_wiring
.ends ambgmc_model
