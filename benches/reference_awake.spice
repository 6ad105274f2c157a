* operating-point guesses of the reference awake, for the PCE benches
* The values are the reference's operating point at tt on a rail of vpreset, which the including deck defines;
* the operating point settles each corner's own bias from them.
.nodeset v(xdut.nb)=0.58 v(xdut.xref.pb)={vpreset-0.48} v(xdut.xref.s)=0 v(xdut.xref.nr)=0.09
.nodeset v(xdut.xref.a)={vpreset-0.52} v(xdut.xref.a1)=0.21 v(xdut.xref.a2)=0.12 v(xdut.xref.a3)=0.054
.nodeset v(xdut.xref.y)=0.08 v(xdut.xref.y2)={vpreset-0.3} v(xdut.xref.b1)=0.06 v(xdut.xref.b2)=0.038 v(xdut.xref.b3)=0.018
.nodeset v(xdut.xref.x)={vpreset} v(xdut.xref.n1)={vpreset} v(xdut.xref.n)={vpreset} v(xdut.xref.ni)=0 v(xdut.xref.ni1)=0
.nodeset v(xdut.wake)={vpreset}
