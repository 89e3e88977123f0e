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
xbq1 inp inn b1p b1n code0 code1 code2 code3 vcm nbias pbias ncas pcas line1a drive1a line1b drive1b vdd vss ambgmc_biquad1
xbq2 b1p b1n b2p b2n code0 code1 code2 code3 vcm nbias pbias ncas pcas line2a drive2a line2b drive2b vdd vss ambgmc_biquad2
xbq3 b2p b2n b3p b3n code0 code1 code2 code3 vcm nbias pbias ncas pcas line3a drive3a line3b drive3b vdd vss ambgmc_biquad3

* I2V into a matched gm load, unity gain
xi2v b3p b3n outp outn lineo nbias pbias ncas pcas vdd vss ambgmc_ota k=2
xload outn outp outp outn lineo nbias pbias ncas pcas vdd vss ambgmc_ota k=2
xcmo outp outn vcm driveo nbias pcas vdd vss ambgmc_cmfb n=5

* common-mode loop probes, each line joined to its CMFB amplifier
* Both sources of a probe stay zero unless a testbench sets its vprobe or
* iprobe to ac 1, for Tian's loop gain.
vprobe1a line1a drive1a dc 0 ac 0
iprobe1a 0 drive1a dc 0 ac 0
vprobe1b line1b drive1b dc 0 ac 0
iprobe1b 0 drive1b dc 0 ac 0
vprobe2a line2a drive2a dc 0 ac 0
iprobe2a 0 drive2a dc 0 ac 0
vprobe2b line2b drive2b dc 0 ac 0
iprobe2b 0 drive2b dc 0 ac 0
vprobe3a line3a drive3a dc 0 ac 0
iprobe3a 0 drive3a dc 0 ac 0
vprobe3b line3b drive3b dc 0 ac 0
iprobe3b 0 drive3b dc 0 ac 0
vprobeo lineo driveo dc 0 ac 0
iprobeo 0 driveo dc 0 ac 0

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
