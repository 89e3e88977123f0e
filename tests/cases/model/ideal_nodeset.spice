* ambgmc ideal cell operating point hints

.param tnode=27

* bias lines, as expressions of vdd and tnode
.nodeset v(nbias)={0.6+0*tnode} v(pcas)={vdd-1.2}
+ v(ncas)=1.5
