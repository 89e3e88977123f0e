* ambgmc bench fixture
.include ../cells/ambgmc.spice
.include ambgmc_nodeset.spice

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

* code pins through 1 kohm, static at the parameter ncode
.param ncode=0
.param nbit0={ncode-2*floor(ncode/2)} nbit1={floor(ncode/2)-2*floor(ncode/4)}
.param nbit2={floor(ncode/4)-2*floor(ncode/8)} nbit3={floor(ncode/8)}
vcode0 cs0 0 dc {vdd*nbit0}
vcode1 cs1 0 dc {vdd*nbit1}
vcode2 cs2 0 dc {vdd*nbit2}
vcode3 cs3 0 dc {vdd*nbit3}
rcode0 cs0 code0 1k
rcode1 cs1 code1 1k
rcode2 cs2 code2 1k
rcode3 cs3 code3 1k

* Hint the sd nodes of the banks in biquads 1 and 2 at the level that the code
* drives. Newton left them free and lost the operating point at -40 C at the
* codes with bit 2 set. Biquad 3 gets none, because its inner names differ
* between the drawn block and its schematic.
.nodeset v(xdut.xchain.xbq1.xba.sd0)={vdd*(1-nbit0)}
.nodeset v(xdut.xchain.xbq1.xba.sd1)={vdd*(1-nbit1)}
.nodeset v(xdut.xchain.xbq1.xba.sd2)={vdd*(1-nbit2)}
.nodeset v(xdut.xchain.xbq1.xba.sd3)={vdd*(1-nbit3)}
.nodeset v(xdut.xchain.xbq1.xbb.sd0)={vdd*(1-nbit0)}
.nodeset v(xdut.xchain.xbq1.xbb.sd1)={vdd*(1-nbit1)}
.nodeset v(xdut.xchain.xbq1.xbb.sd2)={vdd*(1-nbit2)}
.nodeset v(xdut.xchain.xbq1.xbb.sd3)={vdd*(1-nbit3)}
.nodeset v(xdut.xchain.xbq2.xba.sd0)={vdd*(1-nbit0)}
.nodeset v(xdut.xchain.xbq2.xba.sd1)={vdd*(1-nbit1)}
.nodeset v(xdut.xchain.xbq2.xba.sd2)={vdd*(1-nbit2)}
.nodeset v(xdut.xchain.xbq2.xba.sd3)={vdd*(1-nbit3)}
.nodeset v(xdut.xchain.xbq2.xbb.sd0)={vdd*(1-nbit0)}
.nodeset v(xdut.xchain.xbq2.xbb.sd1)={vdd*(1-nbit1)}
.nodeset v(xdut.xchain.xbq2.xbb.sd2)={vdd*(1-nbit2)}
.nodeset v(xdut.xchain.xbq2.xbb.sd3)={vdd*(1-nbit3)}

* off-chip resistor with its pad
rrext rext 0 {rext_ohm}
cpad rext 0 {cpad}

* sampler load
cloadp outp 0 150f
cloadn outn 0 150f

xdut inp inn outp outn code0 code1 code2 code3 rext vcm vdd 0 ambgmc
