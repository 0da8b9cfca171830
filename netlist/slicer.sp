* ============================================================================
* slicer.sp   StrongARM slicer with 9-bit threshold DAC
* ============================================================================
.subckt slicer inp inn clk c0 c1 c2 c3 c4 c5 c6 c7 c8 outp outn ibias vdd vss os_in=0

* ---- StrongARM core ---------------------------------------------------------
* The inp device takes -os_in/2 because a positive delvtrand lowers the kit's
* threshold, so a positive os_in raises the slicer threshold by os_in.
Ntail   tail  clk   vss   vss  nmos_slvt nfin=6                         $ clocked tail, low drop so the pair keeps its overdrive
Ninp    xp    inp   tail  vss  nmos_slvt nfin=2   delvtrand={-os_in/2}  $ input pair, slvt for overdrive at a 0.475 V common mode
Ninn    xn    inn   tail  vss  nmos_slvt nfin=2   delvtrand={os_in/2}   $ matches Ninp
Nlatp   op    on    xp    vss  nmos_slvt nfin=3                         $ regenerating pair, slvt for gain near the x node level
Nlatn   on    op    xn    vss  nmos_slvt nfin=3                         $ matches Nlatp
Nplatp  op    on    vdd   vdd  pmos_slvt nfin=3                         $ restores the losing side quickly
Nplatn  on    op    vdd   vdd  pmos_slvt nfin=3                         $ matches Nplatp

* precharge
* The tail is parked at vdd as well, because a floating tail charged by the
* input pair keeps the last input and makes the threshold depend on history.
Nprop   op    clk   vdd   vdd  pmos_lvt  nfin=2                         $ restores the output within the precharge half
Npron   on    clk   vdd   vdd  pmos_lvt  nfin=2                         $ matches Nprop
Nprxp   xp    clk   vdd   vdd  pmos_lvt  nfin=1                         $ x nodes are small, one fin restores them
Nprxn   xn    clk   vdd   vdd  pmos_lvt  nfin=1                         $ matches Nprxp
Nprtl   tail  clk   vdd   vdd  pmos_lvt  nfin=1                         $ tail node is small, one fin restores it

* ---- output buffers ---------------------------------------------------------
* Two inverters keep the latch's state-dependent input capacitance off the
* regenerating nodes, so both sides start every evaluation equally loaded.
Nb1pp   opb   op    vdd   vdd  pmos_slvt nfin=2                         $ skewed high, the core output falls first
Nb1np   opb   op    vss   vss  nmos_lvt  nfin=1                         $ small first stage, light load on the core
Nb2pp   outp  opb   vdd   vdd  pmos_lvt  nfin=3                         $ precharge edge of the latch input
Nb2np   outp  opb   vss   vss  nmos_slvt nfin=2                         $ falling edge sets the latch, kept strong
Nb1pn   onb   on    vdd   vdd  pmos_slvt nfin=2                         $ matches the outp buffer
Nb1nn   onb   on    vss   vss  nmos_lvt  nfin=1                         $ matches the outp buffer
Nb2pn   outn  onb   vdd   vdd  pmos_lvt  nfin=3                         $ matches the outp buffer
Nb2nn   outn  onb   vss   vss  nmos_slvt nfin=2                         $ matches the outp buffer

* ---- DAC injection ------------------------------------------------------------
* One mirror device per side pulls from its x node while clk is high. The two
* gate lines carry a constant sum, so xp and xn always see the same load.
Nmip    xp    gp    sp    vss  nmos_slvt nfin=8                         $ 4x the gp diode, 51 uA full scale
Nkp     sp    clk   vss   vss  nmos_slvt nfin=8                         $ wide so the switch does not degenerate the mirror
Nmin    xn    gn    sn    vss  nmos_slvt nfin=8                         $ matches Nmip
Nkn     sn    clk   vss   vss  nmos_slvt nfin=8                         $ matches Nkp

* ---- static DAC bias ----------------------------------------------------------
Nref    pl    ibias vss   vss  nmos_lvt  nfin=1                         $ 10 uA from the ibias line
Npdio   pl    pl    vdd   vdd  pmos_lvt  nfin=400                       $ 25 nA a fin, the DAC unit
Nldp    gp    gp    vss   vss  nmos_slvt nfin=2                         $ gate line of Nmip, slvt for headroom under the sources
Nldn    gn    gn    vss   vss  nmos_slvt nfin=2                         $ matches Nldp

* Each mirror drain swings the full supply every cycle. Without these the
* gate lines are kicked by a quarter volt and the DAC loses most of its range.
Cdgp    gp    vss  {50f*cap_scale}
Cdgn    gn    vss  {50f*cap_scale}

* ---- current sources and steering --------------------------------------------
* A set bit of c0..c7 steers its current to gn and a clear one to gp. The sign
* bit steers the other way, which turns two's complement into offset binary.
* The difference gn - gp is then (2 x code + 1) units, so a positive code pulls
* xn and raises the threshold, and code 0 sits half a step high.
Ns0     s0    pl    vdd   vdd  pmos_lvt  nfin=1                         $ 1 unit
Nw0     s0    c0    gn    vss  nmos_slvt nfin=1                         $ steering pair, minimum
Npw0    s0    c0    gp    vdd  pmos_lvt  nfin=1                         $ steering pair, minimum
Ns1     s1    pl    vdd   vdd  pmos_lvt  nfin=2                         $ 2 units
Nw1     s1    c1    gn    vss  nmos_slvt nfin=1                         $ steering pair, minimum
Npw1    s1    c1    gp    vdd  pmos_lvt  nfin=1                         $ steering pair, minimum
Ns2     s2    pl    vdd   vdd  pmos_lvt  nfin=4                         $ 4 units
Nw2     s2    c2    gn    vss  nmos_slvt nfin=1                         $ steering pair, minimum
Npw2    s2    c2    gp    vdd  pmos_lvt  nfin=1                         $ steering pair, minimum
Ns3     s3    pl    vdd   vdd  pmos_lvt  nfin=8                         $ 8 units
Nw3     s3    c3    gn    vss  nmos_slvt nfin=1                         $ steering pair, minimum
Npw3    s3    c3    gp    vdd  pmos_lvt  nfin=1                         $ steering pair, minimum
Ns4     s4    pl    vdd   vdd  pmos_lvt  nfin=16                        $ 16 units
Nw4     s4    c4    gn    vss  nmos_slvt nfin=1                         $ steering pair, minimum
Npw4    s4    c4    gp    vdd  pmos_lvt  nfin=1                         $ steering pair, minimum
Ns5     s5    pl    vdd   vdd  pmos_lvt  nfin=32                        $ 32 units
Nw5     s5    c5    gn    vss  nmos_slvt nfin=2                         $ one fin for 16 units keeps the source saturated
Npw5    s5    c5    gp    vdd  pmos_lvt  nfin=2                         $ one fin for 16 units keeps the source saturated
Ns6     s6    pl    vdd   vdd  pmos_lvt  nfin=64                        $ 64 units
Nw6     s6    c6    gn    vss  nmos_slvt nfin=4                         $ one fin for 16 units keeps the source saturated
Npw6    s6    c6    gp    vdd  pmos_lvt  nfin=4                         $ one fin for 16 units keeps the source saturated
Ns7     s7    pl    vdd   vdd  pmos_lvt  nfin=128                       $ 128 units
Nw7     s7    c7    gn    vss  nmos_slvt nfin=8                         $ one fin for 16 units keeps the source saturated
Npw7    s7    c7    gp    vdd  pmos_lvt  nfin=8                         $ one fin for 16 units keeps the source saturated
Ns8     s8    pl    vdd   vdd  pmos_lvt  nfin=256                       $ 256 units
Nw8     s8    c8    gp    vss  nmos_slvt nfin=16                        $ sign bit, steered the other way
Npw8    s8    c8    gn    vdd  pmos_lvt  nfin=16                        $ sign bit, steered the other way

* ---- wire loads -------------------------------------------------------------
Cwinp   inp   vss  {0.15f*cap_scale*wire_scale}
Cwinn   inn   vss  {0.15f*cap_scale*wire_scale}
Cwclk   clk   vss  {0.15f*cap_scale*wire_scale}
Cwibias ibias vss  {0.15f*cap_scale*wire_scale}
Cwoutp  outp  vss  {0.15f*cap_scale*wire_scale}
Cwoutn  outn  vss  {0.15f*cap_scale*wire_scale}
Cwop    op    vss  {0.15f*cap_scale*wire_scale}
Cwon    on    vss  {0.15f*cap_scale*wire_scale}
Cwopb   opb   vss  {0.15f*cap_scale*wire_scale}
Cwonb   onb   vss  {0.15f*cap_scale*wire_scale}
Cwxp    xp    vss  {0.15f*cap_scale*wire_scale}
Cwxn    xn    vss  {0.15f*cap_scale*wire_scale}
Cwtail  tail  vss  {0.15f*cap_scale*wire_scale}
Cwsp    sp    vss  {0.15f*cap_scale*wire_scale}
Cwsn    sn    vss  {0.15f*cap_scale*wire_scale}
Cwgp    gp    vss  {0.15f*cap_scale*wire_scale}
Cwgn    gn    vss  {0.15f*cap_scale*wire_scale}
Cwpl    pl    vss  {0.15f*cap_scale*wire_scale}
Cwc0    c0    vss  {0.15f*cap_scale*wire_scale}
Cwc1    c1    vss  {0.15f*cap_scale*wire_scale}
Cwc2    c2    vss  {0.15f*cap_scale*wire_scale}
Cwc3    c3    vss  {0.15f*cap_scale*wire_scale}
Cwc4    c4    vss  {0.15f*cap_scale*wire_scale}
Cwc5    c5    vss  {0.15f*cap_scale*wire_scale}
Cwc6    c6    vss  {0.15f*cap_scale*wire_scale}
Cwc7    c7    vss  {0.15f*cap_scale*wire_scale}
Cwc8    c8    vss  {0.15f*cap_scale*wire_scale}
Cws0    s0    vss  {0.15f*cap_scale*wire_scale}
Cws1    s1    vss  {0.15f*cap_scale*wire_scale}
Cws2    s2    vss  {0.15f*cap_scale*wire_scale}
Cws3    s3    vss  {0.15f*cap_scale*wire_scale}
Cws4    s4    vss  {0.15f*cap_scale*wire_scale}
Cws5    s5    vss  {0.15f*cap_scale*wire_scale}
Cws6    s6    vss  {0.15f*cap_scale*wire_scale}
Cws7    s7    vss  {0.15f*cap_scale*wire_scale}
Cws8    s8    vss  {0.15f*cap_scale*wire_scale}
.ends slicer
