* Regulated start state of the whole circuit
.ic v(xdut.xrect.rail1) = {0.25 * vpreset} v(xdut.xrect.rail2) = {0.50 * vpreset} v(xdut.xrect.rail3) = {0.75 * vpreset}
.ic v(xdut.xrect.a1) = {0.175 * vpreset} v(xdut.xrect.b1) = {0.175 * vpreset}
.ic v(xdut.xrect.a2) = {0.425 * vpreset} v(xdut.xrect.b2) = {0.425 * vpreset}
.ic v(xdut.xrect.a3) = {0.675 * vpreset} v(xdut.xrect.b3) = {0.675 * vpreset}
.ic v(xdut.xrect.a4) = {0.925 * vpreset} v(xdut.xrect.b4) = {0.925 * vpreset}
.ic v(xdut.xreg.xseq.ref_seen) = {vpreset} v(xdut.xreg.xseq.xu_ref_seen.a_560_425#) = {vpreset} v(xdut.xreg.xseq.xu_ref_seen.a_711_21#) = 0
* Soft-start ramp finished
.ic v(xdut.xreg.xldo.ramp) = {vpreset} v(xdut.xreg.xldo.hold) = 0
