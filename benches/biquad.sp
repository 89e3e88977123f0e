ambgmc biquad 3 quality factor at code 7

.include ../cells/ambgmc_sizes.spice
.include ../cells/ambgmc_ota.spice
.include ../cells/ambgmc_cmfb.spice
.include ../cells/ambgmc_bank.spice
.include ../cells/ambgmc_bias.spice
.include ../cells/ambgmc_gmloop.spice
.include ambgmc_nodeset_bias.spice
.include ../cells/ambgmc_biquad3.spice

* supply
vdd vdd 0 {vdd}

* bias
rrext rext 0 2k
cpad rext 0 2p
xbias vcm vtop vbot vref nbias pbias ncas pcas ibias vdd 0 ambgmc_bias
xloop rext vcm vtop vbot vref nbias nbias pbias ncas pcas ibias vdd 0 ambgmc_gmloop

* source at vcm, 50 ohm per side
vsig sig 0 dc 0 ac 1
esrcp srcp 0 poly(2) vcm 0 sig 0 0 1 0.5
esrcn srcn 0 poly(2) vcm 0 sig 0 0 1 -0.5
rsrcp srcp inp 50
rsrcn srcn inn 50

* code 7 through 1 kohm
rcode0 code0 vdd 1k
rcode1 code1 vdd 1k
rcode2 code2 vdd 1k
rcode3 code3 0 1k

* biquad 3 alone
xdut inp inn b3p b3n code0 code1 code2 code3 vcm nbias pbias ncas pcas vdd 0 ambgmc_biquad3

* I2V into its gm load and the sampler
xi2v b3p b3n outp outn cmfbo nbias pbias ncas pcas vdd 0 ambgmc_ota k=2
xload outn outp outp outn cmfbo nbias pbias ncas pcas vdd 0 ambgmc_ota k=2
xcmo outp outn vcm cmfbo nbias vdd 0 ambgmc_cmfb n=4
cloadp outp 0 150f
cloadn outn 0 150f

.control
set num_threads=1

* refer the operating point hints to this run's temperature
alterparam tnode = $temp
reset
echo "biquad: ac sweep at code 7"
ac dec 200 1meg 3g

* Read Q as the gain at the -90 degree phase point over the DC gain,
* which holds exactly for a second-order low-pass section.
let h = v(b3p) - v(b3n)
let mag = abs(h)
let phase = cph(h) - cph(h)[0]
meas ac f90 when phase=-1.5707963
meas ac mag90 find mag at=f90
let q = mag90/mag[0]
let dc_gain = mag[0]
let f90_mhz = f90/1e6
print dc_gain f90_mhz q
.endc
.end
