* ambgmc bench fixture
.include ../cells/ambgmc.spice

.param rext_ohm=2k cpad=2p cmoff=0
.csparam vddv={vdd}

* supply
vdd vdd 0 {vdd}

* source at the chip's vcm, 50 ohm per side; sigp and sign come from the deck
bsrcm srcm 0 v=v(vcm)+{cmoff}
esrcp srcp srcm sigp 0 1
esrcn srcn srcm sign 0 1
rsrcp srcp inp 50
rsrcn srcn inn 50

* code pins through 1 kohm
vcode0 cs0 0 dc 0
vcode1 cs1 0 dc 0
vcode2 cs2 0 dc 0
vcode3 cs3 0 dc 0
rcode0 cs0 code0 1k
rcode1 cs1 code1 1k
rcode2 cs2 code2 1k
rcode3 cs3 code3 1k

* off-chip resistor with its pad
rrext rext 0 {rext_ohm}
cpad rext 0 {cpad}

* sampler load
cloadp outp 0 150f
cloadn outn 0 150f

xdut inp inn outp outn code0 code1 code2 code3 rext vcm vdd 0 ambgmc
