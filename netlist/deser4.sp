* ============================================================================
* deser4.sp   1:4 deserialiser from three demux2 cells
* ============================================================================
.subckt deser4 d ck4 ck4b ck2 ck2b q0 q1 q2 q3 vdd vss

* ---- 8 Gb/s to two 4 Gb/s streams
Xfirst  d      ck4  ck4b  early  late  vdd  vss  demux2

* The 2 GHz clock toggles on falling edges of ck4, so both of its edges fall
* in the middle of the 250 ps windows of early and late.

* ---- 4 Gb/s to 2 Gb/s
Xearly  early  ck2  ck2b  q0     q2    vdd  vss  demux2
Xlate   late   ck2  ck2b  q1     q3    vdd  vss  demux2

* ---- wire loads
Cwearly early  vss  {5*0.2f*cap_scale*wire_scale}      $ 5 um, first stage to second
Cwlate  late   vss  {5*0.2f*cap_scale*wire_scale}
.ends deser4
