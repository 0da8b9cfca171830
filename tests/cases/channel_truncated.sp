* ============================================================================
* channel_truncated.sp   channel file cut short inside its fitted part
* ============================================================================
.subckt channel tp tn rp rn
Ccp    tp   ap   1e-07
Ccn    tn   an   1e-07
Xfit   ap   an   bp   bn   channel_fit
Tdp    bp   rtx  rp   rrx  z0=50.8  td=1816p  rel=10
Tdn    bn   rtx  rn   rrx  z0=50.8  td=1816p  rel=10
Tdc    rtx  0    rrx  0    z0=4.06   td=1816p  rel=10
.ends channel
.SUBCKT channel_fit p1 p2 p3 p4
V1 p1 s1 0
R1 s1 0 50.0
