* ambgmc filter top
.include ambgmc_sizes.spice
.include ambgmc_bias.spice
.include ambgmc_gmloop.spice
.include ambgmc_ota.spice
.include ambgmc_cmfb.spice
.include ambgmc_bank.spice
.include ambgmc_biquad1.spice
.include ambgmc_biquad2.spice
.include ambgmc_biquad3.spice

.subckt ambgmc_chain inp inn outp outn code0 code1 code2 code3 vcm nbias pbias ncas pcas vdd vss

* three biquads, low Q first
xbq1 inp inn b1p b1n code0 code1 code2 code3 vcm nbias pbias ncas pcas line_bq1a drive_bq1a line_bq1b drive_bq1b vdd vss ambgmc_biquad1
xbq2 b1p b1n b2p b2n code0 code1 code2 code3 vcm nbias pbias ncas pcas line_bq2a drive_bq2a line_bq2b drive_bq2b vdd vss ambgmc_biquad2
xbq3 b2p b2n b3p b3n code0 code1 code2 code3 vcm nbias pbias ncas pcas line_bq3a drive_bq3a line_bq3b drive_bq3b vdd vss ambgmc_biquad3

* I2V into a matched gm load, unity gain
xi2v b3p b3n outp outn line_i2v nbias pbias ncas pcas vdd vss ambgmc_ota k=2
xload outn outp outp outn line_i2v nbias pbias ncas pcas vdd vss ambgmc_ota k=2
xcmo outp outn vcm drive_i2v nbias pcas vdd vss ambgmc_cmfb n=5

* common-mode loop probes, each line joined to its CMFB amplifier
* Both sources of a probe stay zero unless a testbench sets its vprobe or
* iprobe to ac 1, for Tian's loop gain.
vprobe_bq1a line_bq1a drive_bq1a dc 0 ac 0
iprobe_bq1a 0 drive_bq1a dc 0 ac 0
vprobe_bq1b line_bq1b drive_bq1b dc 0 ac 0
iprobe_bq1b 0 drive_bq1b dc 0 ac 0
vprobe_bq2a line_bq2a drive_bq2a dc 0 ac 0
iprobe_bq2a 0 drive_bq2a dc 0 ac 0
vprobe_bq2b line_bq2b drive_bq2b dc 0 ac 0
iprobe_bq2b 0 drive_bq2b dc 0 ac 0
vprobe_bq3a line_bq3a drive_bq3a dc 0 ac 0
iprobe_bq3a 0 drive_bq3a dc 0 ac 0
vprobe_bq3b line_bq3b drive_bq3b dc 0 ac 0
iprobe_bq3b 0 drive_bq3b dc 0 ac 0
vprobe_i2v line_i2v drive_i2v dc 0 ac 0
iprobe_i2v 0 drive_i2v dc 0 ac 0

* routing to the output pins, per side
cwireop outp vss 10f
cwireon outn vss 10f
.ends ambgmc_chain

.subckt ambgmc inp inn outp outn code0 code1 code2 code3 rext vcm vdd vss

* bias, common-mode reference and the Gm loop that sets nbias
xbias vcm vtop vbot vref nbias pbias ncas pcas ibias vdd vss ambgmc_bias
xloop rext vcm vtop vbot vref nbias nbias pbias ncas pcas ibias vdd vss ambgmc_gmloop

* signal path
xchain inp inn outp outn code0 code1 code2 code3 vcm nbias pbias ncas pcas vdd vss ambgmc_chain
.ends ambgmc
