* ============================================================================
* squelch.sp   square-law burst detector with swapped pairs
* ============================================================================
.subckt squelch padp padn clkw chop c0 c1 c2 c3 c4 c5 ref0 ref1 cal out ibias
+ vdd vss os_rect=0 os_rep=0 os_cmp=0

* ---- control inverters -----------------------------------------------------
Npref0  ref0b    ref0     vdd      vdd  pmos_lvt   nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}                               $ static control, minimum size
Nref0   ref0b    ref0     vss      vss  nmos_lvt   nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}
Npref1  ref1b    ref1     vdd      vdd  pmos_lvt   nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}
Nref1   ref1b    ref1     vss      vss  nmos_lvt   nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}
Npchb   chopb    chop     vdd      vdd  pmos_lvt   nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}                               $ light load on the 2 GHz line
Nchb    chopb    chop     vss      vss  nmos_lvt   nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}
Npsw    swap     chopb    vdd      vdd  pmos_lvt   nfin=6 asej={jarea(6)} psej={jperim(6)} adej={jarea(6)} pdej={jperim(6)}                               $ four 16-fin switches, a driver and the divider, 15 ps edges at ss
Nsw     swap     chopb    vss      vss  nmos_lvt   nfin=6 asej={jarea(6)} psej={jperim(6)} adej={jarea(6)} pdej={jperim(6)}
Npswb   swapb    swap     vdd      vdd  pmos_lvt   nfin=6 asej={jarea(6)} psej={jperim(6)} adej={jarea(6)} pdej={jperim(6)}
Nswb    swapb    swap     vss      vss  nmos_lvt   nfin=6 asej={jarea(6)} psej={jperim(6)} adej={jarea(6)} pdej={jperim(6)}

* ---- drain switch drivers ---------------------------------------------------
* A drain switch turns on slower than it turns off, so a pair's drain never
* joins outm and outr together. The overlap shorted the filter nodes at every
* swap and took 7% off the trim's step at the comparator.
Npdsw   dsw      swapb    vdd      vdd  pmos_lvt   nfin=6 asej={jarea(6)} psej={jperim(6)} adej={jarea(6)} pdej={jperim(6)}                               $ fast rise turns a drain switch off
Ndsw    dsw      swapb    vss      vss  nmos_lvt   nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}                               $ slow fall turns it on
Npdswb  dswb     swap     vdd      vdd  pmos_lvt   nfin=6 asej={jarea(6)} psej={jperim(6)} adej={jarea(6)} pdej={jperim(6)}
Ndswb   dswb     swap     vss      vss  nmos_lvt   nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}

* ---- polarity divider --------------------------------------------------------
* Static toggle on the swap clock. The reference polarity runs at 1 GHz, so each
* pair takes both polarities while it holds the reference. Its start state is
* free and either one serves.
Nmtn    sa       swapb    ma       vss  nmos_lvt   nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}                               $ master open while swap is low
Nmtp    sa       swap     ma       vdd  pmos_lvt   nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}
Npmi    mb       ma       vdd      vdd  pmos_lvt   nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}
Nmi     mb       ma       vss      vss  nmos_lvt   nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}
Npmk    mf       mb       vdd      vdd  pmos_lvt   nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}                               $ keeper, minimum
Nmk     mf       mb       vss      vss  nmos_lvt   nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}
Nmkn    mf       swap     ma       vss  nmos_lvt   nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}
Nmkp    mf       swapb    ma       vdd  pmos_lvt   nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}
Nstn    mb       swap     sa       vss  nmos_lvt   nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}                               $ slave open while swap is high
Nstp    mb       swapb    sa       vdd  pmos_lvt   nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}
Npsi    sb       sa       vdd      vdd  pmos_lvt   nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}
Nsi     sb       sa       vss      vss  nmos_lvt   nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}
Npsk    sf       sb       vdd      vdd  pmos_lvt   nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}                               $ keeper, minimum
Nsk     sf       sb       vss      vss  nmos_lvt   nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}
Nskn    sf       swapb    sa       vss  nmos_lvt   nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}
Nskp    sf       swap     sa       vdd  pmos_lvt   nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}
Nppol   pol      sa       vdd      vdd  pmos_lvt   nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}                               $ four chopper gates each
Npol    pol      sa       vss      vss  nmos_lvt   nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}
Nppolb  polb     sb       vdd      vdd  pmos_lvt   nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}
Npolb   polb     sb       vss      vss  nmos_lvt   nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}

* ---- input switches --------------------------------------------------------
* The pads reach the pairs through a resistor and series switches. During
* calibration the pin side sits on the local common-mode tap instead, so data
* on the line cannot leak into the trim.
Rtapp   padp     tapp     {1k*res_scale}                       $ keeps the swap edges' currents off the pad, a 16 GHz pole with the tap
Rtapn   padn     tapn     {1k*res_scale}
Nppadp  gatep    cal      tapp     vdd  pmos_slvt  nfin=16 asej={jarea(16)} psej={jperim(16)} adej={jarea(16)} pdej={jperim(16)}                              $ in series with the swap switches, 0.1 dB of return loss at ss
Nppadn  gaten    cal      tapn     vdd  pmos_slvt  nfin=16 asej={jarea(16)} psej={jperim(16)} adej={jarea(16)} pdej={jperim(16)}
Ncmp    gatep    cal      common   vss  nmos_slvt  nfin=16 asej={jarea(16)} psej={jperim(16)} adej={jarea(16)} pdej={jperim(16)}                              $ weak at 0.45 V, so as wide as the pad switch
Ncmn    gaten    cal      common   vss  nmos_slvt  nfin=16 asej={jarea(16)} psej={jperim(16)} adej={jarea(16)} pdej={jperim(16)}

* ---- reference ladder --------------------------------------------------------
* Split 875:1575 as in rx_term, so common sits exactly on the pad centre tap at
* every supply. Taps are 14, 18.5 and 24 mV either side of it at 0.7 V.
Rtop    vdd      refhi3   {3955*res_scale}
Rhi3    refhi3   refhi2   {96.25*res_scale}
Rhi2    refhi2   refhi1   {78.75*res_scale}
Rhi1    refhi1   common   {245*res_scale}
Rlo1    common   reflo1   {245*res_scale}
Rlo2    reflo1   reflo2   {78.75*res_scale}
Rlo3    reflo2   reflo3   {96.25*res_scale}
Rbot    reflo3   vss      {7455*res_scale}
Ccom    common   vss      {200f*cap_scale}                     $ holds the tap through the swap edges

* ---- reference select --------------------------------------------------------
Nphia0  selhia   ref0     common   vdd  pmos_slvt  nfin=4 asej={jarea(4)} psej={jperim(4)} adej={jarea(4)} pdej={jperim(4)}                               $ static select, carries chop charge only
Nphia1  selhia   ref0b    refhi1   vdd  pmos_slvt  nfin=4 asej={jarea(4)} psej={jperim(4)} adej={jarea(4)} pdej={jperim(4)}
Nphib0  selhib   ref0     refhi2   vdd  pmos_slvt  nfin=4 asej={jarea(4)} psej={jperim(4)} adej={jarea(4)} pdej={jperim(4)}
Nphib1  selhib   ref0b    refhi3   vdd  pmos_slvt  nfin=4 asej={jarea(4)} psej={jperim(4)} adej={jarea(4)} pdej={jperim(4)}
Nphis0  refp     ref1     selhia   vdd  pmos_slvt  nfin=4 asej={jarea(4)} psej={jperim(4)} adej={jarea(4)} pdej={jperim(4)}
Nphis1  refp     ref1b    selhib   vdd  pmos_slvt  nfin=4 asej={jarea(4)} psej={jperim(4)} adej={jarea(4)} pdej={jperim(4)}
Nploa0  seloa    ref0     common   vdd  pmos_slvt  nfin=4 asej={jarea(4)} psej={jperim(4)} adej={jarea(4)} pdej={jperim(4)}
Nploa1  seloa    ref0b    reflo1   vdd  pmos_slvt  nfin=4 asej={jarea(4)} psej={jperim(4)} adej={jarea(4)} pdej={jperim(4)}
Nplob0  selob    ref0     reflo2   vdd  pmos_slvt  nfin=4 asej={jarea(4)} psej={jperim(4)} adej={jarea(4)} pdej={jperim(4)}
Nplob1  selob    ref0b    reflo3   vdd  pmos_slvt  nfin=4 asej={jarea(4)} psej={jperim(4)} adej={jarea(4)} pdej={jperim(4)}
Nplos0  refn     ref1     seloa    vdd  pmos_slvt  nfin=4 asej={jarea(4)} psej={jperim(4)} adej={jarea(4)} pdej={jperim(4)}
Nplos1  refn     ref1b    selob    vdd  pmos_slvt  nfin=4 asej={jarea(4)} psej={jperim(4)} adej={jarea(4)} pdej={jperim(4)}
Crefp   refp     vss      {100f*cap_scale}                     $ absorbs the pairs' gate charge at each swap edge
Crefn   refn     vss      {100f*cap_scale}

* ---- reference polarity ------------------------------------------------------
Npchpp  repp     polb     refp     vdd  pmos_slvt  nfin=4 asej={jarea(4)} psej={jperim(4)} adej={jarea(4)} pdej={jperim(4)}                               $ settles the replica gates within a few ps
Npchnp  repp     pol      refn     vdd  pmos_slvt  nfin=4 asej={jarea(4)} psej={jperim(4)} adej={jarea(4)} pdej={jperim(4)}
Npchnn  repn     polb     refn     vdd  pmos_slvt  nfin=4 asej={jarea(4)} psej={jperim(4)} adej={jarea(4)} pdej={jperim(4)}
Npchpn  repn     pol      refp     vdd  pmos_slvt  nfin=4 asej={jarea(4)} psej={jperim(4)} adej={jarea(4)} pdej={jperim(4)}

* ---- swapped pairs -----------------------------------------------------------
* The pairs trade places at every chop edge. While swap is low pair a takes the
* pins into outm and pair b the reference into outr, and while it is high the
* other way round. A threshold offset multiplies its pair's current by the
* cosh of the offset over 2nVt, which shrinks as the die warms. Each load sees
* both pairs for equal times, so that factor is the same on both sides and the
* trim, a fixed current, is left with the comparator's offset alone.
Nsap    gatep    swap     ap       vdd  pmos_slvt  nfin=16 asej={jarea(16)} psej={jperim(16)} adej={jarea(16)} pdej={jperim(16)}                              $ settles a pair's gates within 0.1 ns of a swap edge at ss
Nsan    gaten    swap     an       vdd  pmos_slvt  nfin=16 asej={jarea(16)} psej={jperim(16)} adej={jarea(16)} pdej={jperim(16)}
Nsbp    gatep    swapb    bp       vdd  pmos_slvt  nfin=16 asej={jarea(16)} psej={jperim(16)} adej={jarea(16)} pdej={jperim(16)}
Nsbn    gaten    swapb    bn       vdd  pmos_slvt  nfin=16 asej={jarea(16)} psej={jperim(16)} adej={jarea(16)} pdej={jperim(16)}
Nrbp    repp     swap     bp       vdd  pmos_slvt  nfin=16 asej={jarea(16)} psej={jperim(16)} adej={jarea(16)} pdej={jperim(16)}                              $ reference side, as the pin side
Nrbn    repn     swap     bn       vdd  pmos_slvt  nfin=16 asej={jarea(16)} psej={jperim(16)} adej={jarea(16)} pdej={jperim(16)}
Nrap    repp     swapb    ap       vdd  pmos_slvt  nfin=16 asej={jarea(16)} psej={jperim(16)} adej={jarea(16)} pdej={jperim(16)}
Nran    repn     swapb    an       vdd  pmos_slvt  nfin=16 asej={jarea(16)} psej={jperim(16)} adej={jarea(16)} pdej={jperim(16)}
Ndam    outm     dsw      da       vdd  pmos_slvt  nfin=16 asej={jarea(16)} psej={jperim(16)} adej={jarea(16)} pdej={jperim(16)}                              $ 40 mV at ss leaves the pair 0.14 V
Ndar    outr     dswb     da       vdd  pmos_slvt  nfin=16 asej={jarea(16)} psej={jperim(16)} adej={jarea(16)} pdej={jperim(16)}
Ndbr    outr     dsw      db       vdd  pmos_slvt  nfin=16 asej={jarea(16)} psej={jperim(16)} adej={jarea(16)} pdej={jperim(16)}
Ndbm    outm     dswb     db       vdd  pmos_slvt  nfin=16 asej={jarea(16)} psej={jperim(16)} adej={jarea(16)} pdej={jperim(16)}

* ---- square-law pairs ----------------------------------------------------------
* Both pairs share one tail, so the split of its current between outm and outr
* compares the mean square of the pad signal with that of the reference.
* Positive os_rect (pair a) and os_rep (pair b) mean each pair balances with
* its p gate higher.
Nrecp   da       ap       tail     vss  nmos_slvt  nfin=64  delvtrand={-os_rect/2} asej={jarea(64)} psej={jperim(64)} adej={jarea(64)} pdej={jperim(64)}  $ 0.4 uA a fin, deep weak inversion for the steepest cosh law
Nrecn   da       an       tail     vss  nmos_slvt  nfin=64  delvtrand={os_rect/2} asej={jarea(64)} psej={jperim(64)} adej={jarea(64)} pdej={jperim(64)}
Nrepp   db       bp       tail     vss  nmos_slvt  nfin=64  delvtrand={-os_rep/2} asej={jarea(64)} psej={jperim(64)} adej={jarea(64)} pdej={jperim(64)}   $ as pair a
Nrepn   db       bn       tail     vss  nmos_slvt  nfin=64  delvtrand={os_rep/2} asej={jarea(64)} psej={jperim(64)} adej={jarea(64)} pdej={jperim(64)}
Ntail   tail     ibias    vss      vss  nmos_lvt   nfin=10 asej={jarea(10)} psej={jperim(10)} adej={jarea(10)} pdej={jperim(10)}                          $ 100 uA, 10 uA a fin off the bias line
Rloadm  vdd      outm     {5k*res_scale}                       $ 250 mV drop at the 50 uA balance, less the trim
Rloadr  vdd      outr     {5k*res_scale}
Cfiltm  outm     vss      {160f*cap_scale}                     $ first pole, 0.8 ns with the load
Cfiltr  outr     vss      {160f*cap_scale}
Rsmoothm outm    cmpm     {5k*res_scale}                       $ second pole takes the 2 GHz swap ripple down tenfold
Rsmoothr outr    cmpr     {5k*res_scale}
Csmoothm cmpm    vss      {160f*cap_scale}
Csmoothr cmpr    vss      {160f*cap_scale}

* ---- trim current DAC --------------------------------------------------------
* Offset binary: each bit steers its unit to outr when set and to outm when
* clear, so a higher code lowers the threshold. The units source current into
* the loads, which lifts the comparator common mode instead of lowering it.
Ntref   fine     ibias    vss      vss  nmos_lvt   nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}                               $ 10 uA into the unit diode
Npfine  fine     fine     vdd      vdd  pmos_lvt   nfin=22 asej={jarea(22)} psej={jperim(22)} adej={jarea(22)} pdej={jperim(22)}                          $ 22 fins set a unit of about 0.33 uA at the loads
Npu0    t0       fine     vdd      vdd  pmos_lvt   nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}                               $ bit weights by fin count
Npu1    t1       fine     vdd      vdd  pmos_lvt   nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}
Npu2    t2       fine     vdd      vdd  pmos_lvt   nfin=4 asej={jarea(4)} psej={jperim(4)} adej={jarea(4)} pdej={jperim(4)}
Npu3    t3       fine     vdd      vdd  pmos_lvt   nfin=8 asej={jarea(8)} psej={jperim(8)} adej={jarea(8)} pdej={jperim(8)}
Npu4    t4       fine     vdd      vdd  pmos_lvt   nfin=16 asej={jarea(16)} psej={jperim(16)} adej={jarea(16)} pdej={jperim(16)}
Npu5    t5       fine     vdd      vdd  pmos_lvt   nfin=32 asej={jarea(32)} psej={jperim(32)} adej={jarea(32)} pdej={jperim(32)}
Npcb0   c0b      c0       vdd      vdd  pmos_lvt   nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}                               $ static code, minimum size
Ncb0    c0b      c0       vss      vss  nmos_lvt   nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}
Npcb1   c1b      c1       vdd      vdd  pmos_lvt   nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}
Ncb1    c1b      c1       vss      vss  nmos_lvt   nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}
Npcb2   c2b      c2       vdd      vdd  pmos_lvt   nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}
Ncb2    c2b      c2       vss      vss  nmos_lvt   nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}
Npcb3   c3b      c3       vdd      vdd  pmos_lvt   nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}
Ncb3    c3b      c3       vss      vss  nmos_lvt   nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}
Npcb4   c4b      c4       vdd      vdd  pmos_lvt   nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}
Ncb4    c4b      c4       vss      vss  nmos_lvt   nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}
Npcb5   c5b      c5       vdd      vdd  pmos_lvt   nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}
Ncb5    c5b      c5       vss      vss  nmos_lvt   nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}
Npsr0   outr     c0b      t0       vdd  pmos_slvt  nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}                               $ steering pairs, a few mV across at the full unit
Npsm0   outm     c0       t0       vdd  pmos_slvt  nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}
Npsr1   outr     c1b      t1       vdd  pmos_slvt  nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}
Npsm1   outm     c1       t1       vdd  pmos_slvt  nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}
Npsr2   outr     c2b      t2       vdd  pmos_slvt  nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}
Npsm2   outm     c2       t2       vdd  pmos_slvt  nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}
Npsr3   outr     c3b      t3       vdd  pmos_slvt  nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}
Npsm3   outm     c3       t3       vdd  pmos_slvt  nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}
Npsr4   outr     c4b      t4       vdd  pmos_slvt  nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}
Npsm4   outm     c4       t4       vdd  pmos_slvt  nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}
Npsr5   outr     c5b      t5       vdd  pmos_slvt  nfin=4 asej={jarea(4)} psej={jperim(4)} adej={jarea(4)} pdej={jperim(4)}
Npsm5   outm     c5       t5       vdd  pmos_slvt  nfin=4 asej={jarea(4)} psej={jperim(4)} adej={jarea(4)} pdej={jperim(4)}

* ---- clocked comparator --------------------------------------------------------
* Positive os_cmp raises the threshold.
Nctail  ctail    clkw     vss      vss  nmos_lvt   nfin=4 asej={jarea(4)} psej={jperim(4)} adej={jarea(4)} pdej={jperim(4)}                               $ evaluates on the rising word clock
Ncinr   xr       cmpr     ctail    vss  nmos_slvt  nfin=4   delvtrand={-os_cmp/2} asej={jarea(4)} psej={jperim(4)} adej={jarea(4)} pdej={jperim(4)}       $ small kick into the 320 fF filter nodes
Ncinm   xm       cmpm     ctail    vss  nmos_slvt  nfin=4   delvtrand={os_cmp/2} asej={jarea(4)} psej={jperim(4)} adej={jarea(4)} pdej={jperim(4)}
Nclr    setb     resetb   xr       vss  nmos_lvt   nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}                               $ regenerative pair
Nclm    resetb   setb     xm       vss  nmos_lvt   nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}
Npclr   setb     resetb   vdd      vdd  pmos_lvt   nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}
Npclm   resetb   setb     vdd      vdd  pmos_lvt   nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}
Nppsr   setb     clkw     vdd      vdd  pmos_lvt   nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}                               $ precharge while the word clock is low
Nppsm   resetb   clkw     vdd      vdd  pmos_lvt   nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}
Nppxr   xr       clkw     vdd      vdd  pmos_lvt   nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}
Nppxm   xm       clkw     vdd      vdd  pmos_lvt   nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}

* ---- output latch ------------------------------------------------------------
* Buffer both comparator outputs before the latch. A NAND latch on them directly
* loads them by its own state and gave some 15 mV of hysteresis.
Npsb    set      setb     vdd      vdd  pmos_lvt   nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}                               $ same load on both comparator outputs
Nsb     set      setb     vss      vss  nmos_lvt   nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}
Nprb    reset    resetb   vdd      vdd  pmos_lvt   nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}
Nrb     reset    resetb   vss      vss  nmos_lvt   nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}
Npq1    qmid     set      vdd      vdd  pmos_lvt   nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jinner}                                  $ NOR set-reset, holds through precharge
Npq2    qb       q        qmid     vdd  pmos_lvt   nfin=2 asej=0 psej=0 adej={jarea(2)} pdej={jperim(2)}
Nq1     qb       set      vss      vss  nmos_lvt   nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}
Nq2     qb       q        vss      vss  nmos_lvt   nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}
Npqb1   qbmid    reset    vdd      vdd  pmos_lvt   nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jinner}
Npqb2   q        qb       qbmid    vdd  pmos_lvt   nfin=2 asej=0 psej=0 adej={jarea(2)} pdej={jperim(2)}
Nqb1    q        reset    vss      vss  nmos_lvt   nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}
Nqb2    q        qb       vss      vss  nmos_lvt   nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}

* ---- output driver -----------------------------------------------------------
* The latch does not drive the route to the logic itself. Its one-fin pull-down
* and stacked pull-up took over 0.5 ns to swing the route at ss with doubled
* wire loads, past the decision time.
Npdrv1  drive    q        vdd      vdd  pmos_lvt   nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}                               $ first stage, light on the latch node
Ndrv1   drive    q        vss      vss  nmos_lvt   nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}
Npdrv2  out      drive    vdd      vdd  pmos_lvt   nfin=10 asej={jarea(10)} psej={jperim(10)} adej={jarea(10)} pdej={jperim(10)}                          $ swings the 70 um route in about 0.1 ns at ss
Ndrv2   out      drive    vss      vss  nmos_lvt   nfin=10 asej={jarea(10)} psej={jperim(10)} adej={jarea(10)} pdej={jperim(10)}

* ---- wire loads --------------------------------------------------------------
Cwpadp  padp     vss      {30*0.2f*cap_scale*wire_scale}       $ 30 um tap from the pad
Cwpadn  padn     vss      {30*0.2f*cap_scale*wire_scale}
Cwclkw  clkw     vss      {50*0.2f*cap_scale*wire_scale}       $ 50 um from the dividers
Cwchop  chop     vss      {50*0.2f*cap_scale*wire_scale}
Cwout   out      vss      {50*0.2f*cap_scale*wire_scale}       $ 50 um to the logic
Cwc0    c0       vss      {0.15f*cap_scale*wire_scale}
Cwc1    c1       vss      {0.15f*cap_scale*wire_scale}
Cwc2    c2       vss      {0.15f*cap_scale*wire_scale}
Cwc3    c3       vss      {0.15f*cap_scale*wire_scale}
Cwc4    c4       vss      {0.15f*cap_scale*wire_scale}
Cwc5    c5       vss      {0.15f*cap_scale*wire_scale}
Cwref0  ref0     vss      {0.15f*cap_scale*wire_scale}
Cwref1  ref1     vss      {0.15f*cap_scale*wire_scale}
Cwcal   cal      vss      {0.15f*cap_scale*wire_scale}
Cwibias ibias    vss      {0.15f*cap_scale*wire_scale}
Cwref0b ref0b    vss      {0.15f*cap_scale*wire_scale}
Cwref1b ref1b    vss      {0.15f*cap_scale*wire_scale}
Cwchopb chopb    vss      {0.15f*cap_scale*wire_scale}
Cwgatep gatep    vss      {0.15f*cap_scale*wire_scale}
Cwgaten gaten    vss      {0.15f*cap_scale*wire_scale}
Cwcom   common   vss      {0.15f*cap_scale*wire_scale}
Cwhi1   refhi1   vss      {0.15f*cap_scale*wire_scale}
Cwhi2   refhi2   vss      {0.15f*cap_scale*wire_scale}
Cwhi3   refhi3   vss      {0.15f*cap_scale*wire_scale}
Cwlo1   reflo1   vss      {0.15f*cap_scale*wire_scale}
Cwlo2   reflo2   vss      {0.15f*cap_scale*wire_scale}
Cwlo3   reflo3   vss      {0.15f*cap_scale*wire_scale}
Cwselha selhia   vss      {0.15f*cap_scale*wire_scale}
Cwselhb selhib   vss      {0.15f*cap_scale*wire_scale}
Cwsella seloa    vss      {0.15f*cap_scale*wire_scale}
Cwsellb selob    vss      {0.15f*cap_scale*wire_scale}
Cwrefp  refp     vss      {0.15f*cap_scale*wire_scale}
Cwrefn  refn     vss      {0.15f*cap_scale*wire_scale}
Cwrepp  repp     vss      {0.15f*cap_scale*wire_scale}
Cwrepn  repn     vss      {0.15f*cap_scale*wire_scale}
Cwtail  tail     vss      {0.15f*cap_scale*wire_scale}
Cwoutm  outm     vss      {0.15f*cap_scale*wire_scale}
Cwoutr  outr     vss      {0.15f*cap_scale*wire_scale}
Cwfine  fine     vss      {0.15f*cap_scale*wire_scale}
Cwc0b   c0b      vss      {0.15f*cap_scale*wire_scale}
Cwc1b   c1b      vss      {0.15f*cap_scale*wire_scale}
Cwc2b   c2b      vss      {0.15f*cap_scale*wire_scale}
Cwc3b   c3b      vss      {0.15f*cap_scale*wire_scale}
Cwc4b   c4b      vss      {0.15f*cap_scale*wire_scale}
Cwc5b   c5b      vss      {0.15f*cap_scale*wire_scale}
Cwt0    t0       vss      {0.15f*cap_scale*wire_scale}
Cwt1    t1       vss      {0.15f*cap_scale*wire_scale}
Cwt2    t2       vss      {0.15f*cap_scale*wire_scale}
Cwt3    t3       vss      {0.15f*cap_scale*wire_scale}
Cwt4    t4       vss      {0.15f*cap_scale*wire_scale}
Cwt5    t5       vss      {0.15f*cap_scale*wire_scale}
Cwctail ctail    vss      {0.15f*cap_scale*wire_scale}
Cwxr    xr       vss      {0.15f*cap_scale*wire_scale}
Cwxm    xm       vss      {0.15f*cap_scale*wire_scale}
Cwsetb  setb     vss      {0.15f*cap_scale*wire_scale}
Cwresb  resetb   vss      {0.15f*cap_scale*wire_scale}
Cwqb    qb       vss      {0.15f*cap_scale*wire_scale}
Cwset   set      vss      {0.15f*cap_scale*wire_scale}
Cwreset reset    vss      {0.15f*cap_scale*wire_scale}
Cwqmid  qmid     vss      {0.15f*cap_scale*wire_scale}
Cwqbmid qbmid    vss      {0.15f*cap_scale*wire_scale}
Cwq     q        vss      {0.15f*cap_scale*wire_scale}
Cwdrive drive    vss      {0.15f*cap_scale*wire_scale}
Cwswap   swap     vss      {0.15f*cap_scale*wire_scale}
Cwswapb  swapb    vss      {0.15f*cap_scale*wire_scale}
Cwma     ma       vss      {0.15f*cap_scale*wire_scale}
Cwmb     mb       vss      {0.15f*cap_scale*wire_scale}
Cwmf     mf       vss      {0.15f*cap_scale*wire_scale}
Cwsa     sa       vss      {0.15f*cap_scale*wire_scale}
Cwsb     sb       vss      {0.15f*cap_scale*wire_scale}
Cwsf     sf       vss      {0.15f*cap_scale*wire_scale}
Cwpol    pol      vss      {0.15f*cap_scale*wire_scale}
Cwpolb   polb     vss      {0.15f*cap_scale*wire_scale}
Cwap     ap       vss      {0.15f*cap_scale*wire_scale}
Cwan     an       vss      {0.15f*cap_scale*wire_scale}
Cwbp     bp       vss      {0.15f*cap_scale*wire_scale}
Cwbn     bn       vss      {0.15f*cap_scale*wire_scale}
Cwda     da       vss      {0.15f*cap_scale*wire_scale}
Cwdb     db       vss      {0.15f*cap_scale*wire_scale}
Cwdsw   dsw      vss      {0.15f*cap_scale*wire_scale}
Cwdswb  dswb     vss      {0.15f*cap_scale*wire_scale}
Cwcmpm  cmpm     vss      {0.15f*cap_scale*wire_scale}
Cwcmpr  cmpr     vss      {0.15f*cap_scale*wire_scale}
Cwtapp  tapp     vss      {0.15f*cap_scale*wire_scale}
Cwtapn  tapn     vss      {0.15f*cap_scale*wire_scale}
.ends squelch
