* ============================================================================
* cml_gain.sp   CML gain stage with front-end offset trim
* ============================================================================
.subckt cml_gain inp inn outp outn t0 t1 t2 t3 t4 t5 t6 cal ibias vdd vss os_in=0

* ---- loads ----------------------------------------------------------------
Rlp     vdd   outp  {176*res_scale}                  $ 0.21 V drop at 1.2 mA, 0.42 V full steer
Rln     vdd   outn  {176*res_scale}

* ---- gain pair ------------------------------------------------------------
* The kit lowers the threshold for a positive delvtrand, so the inp device takes -os_in/2 and a
* positive os_in moves the input-referred offset positive.
Nip     outn  inp   sp    vss  nmos_lvt   nfin=300  delvtrand={-os_in/2} asej={jarea(300)} psej={jperim(300)} adej={jarea(300)} pdej={jperim(300)}  $ lvt at 4 uA a fin keeps the sources low, leaving vds for the swing
Nin     outp  inn   sn    vss  nmos_lvt   nfin=300  delvtrand={os_in/2} asej={jarea(300)} psej={jperim(300)} adej={jarea(300)} pdej={jperim(300)}   $ as Nip
Rs      sp    sn    {127*res_scale}                  $ gain of 1.50 at tt and 1.38 at ss

* ---- split tails ----------------------------------------------------------
Ntp     sp    gt    vss   vss  nmos_lvt   nfin=632 asej={jarea(632)} psej={jperim(632)} adej={jarea(632)} pdej={jperim(632)}                        $ 1.2 mA at about 2 uA a fin
Ntn     sn    gt    vss   vss  nmos_lvt   nfin=632 asej={jarea(632)} psej={jperim(632)} adej={jarea(632)} pdej={jperim(632)}                        $ as Ntp

* ---- common-mode servo ---------------------------------------------------
* The tail gate, or the calibration sinks in calibration, is servoed so that a 1:16 replica half
* circuit sits at 0.70 vdd. The load drop then tracks the resistor corner, which keeps the
* full-steer swing near 0.42 V at every corner.
Rcmp    inp   icm   {20k*res_scale}                  $ input common-mode sense, negligible load on the ctle
Rcmn    inn   icm   {20k*res_scale}
Rref1   vdd   vref  {10k*res_scale}                  $ 0.70 vdd, 0.49 V at tt
Rref2   vref  vss   {23.3k*res_scale}
Rrep    vdd   rep   {2816*res_scale}                 $ 16 times the load
Nrin    rep   icm   rs    vss  nmos_lvt   nfin=19 asej={jarea(19)} psej={jperim(19)} adej={jarea(19)} pdej={jperim(19)}                             $ 1/16 of the gain device
Nrep    rs    go    vss   vss  nmos_lvt   nfin=40 asej={jarea(40)} psej={jperim(40)} adej={jarea(40)} pdej={jperim(40)}                             $ 1/16 of a tail
Nea     ea    rep   es    vss  nmos_lvt   nfin=4 asej={jarea(4)} psej={jperim(4)} adej={jarea(4)} pdej={jperim(4)}                                  $ error amplifier pair, 10 uA a side
Neb     go    vref  es    vss  nmos_lvt   nfin=4 asej={jarea(4)} psej={jperim(4)} adej={jarea(4)} pdej={jperim(4)}                                  $ as Nea
Nepa    ea    ea    vdd   vdd  pmos_lvt   nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}                                  $ mirror load
Nepb    go    ea    vdd   vdd  pmos_lvt   nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}                                  $ as Nepa
Netl    es    ibias vss   vss  nmos_lvt   nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}                                  $ 20 uA from the line
Cgo     go    vss   {200f*cap_scale}                 $ dominant pole of the servo
Ngton   go    calb  gt    vss  nmos_lvt   nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}                                  $ gate line only, no dc current
Ngtoff  gt    cal   vss   vss  nmos_lvt   nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}                                  $ turns tails and trim off in calibration
Cgt     gt    vss   {100f*cap_scale}                 $ holds the tail gates against source kick

* ---- trim dac -------------------------------------------------------------
* Sign-magnitude: t5..t0 set how many units are applied and t6 picks the direction (clear sinks
* from outn and moves the output positive). Each unit sinks about 10 uA from one load and, through
* a pmos mirror, sources about as much into the other, so the common mode holds at the full code.
* Code 0 draws nothing. The units sit on the servoed tail line, so the step follows 0.3 vdd rather
* than the resistor corner, and calibration turns them off with the tails.
Nsu0    a0    gt    vss   vss  nmos_lvt   nfin=5 asej={jarea(5)} psej={jperim(5)} adej={jarea(5)} pdej={jperim(5)}                                  $ 1 unit, 5 fins set a step of about 3.3 mV at tt
Nsu1    a1    gt    vss   vss  nmos_lvt   nfin=10 asej={jarea(10)} psej={jperim(10)} adej={jarea(10)} pdej={jperim(10)}                             $ 2 units
Nsu2    a2    gt    vss   vss  nmos_lvt   nfin=20 asej={jarea(20)} psej={jperim(20)} adej={jarea(20)} pdej={jperim(20)}                             $ 4 units
Nsu3    a3    gt    vss   vss  nmos_lvt   nfin=40 asej={jarea(40)} psej={jperim(40)} adej={jarea(40)} pdej={jperim(40)}                             $ 8 units
Nsu4    a4    gt    vss   vss  nmos_lvt   nfin=80 asej={jarea(80)} psej={jperim(80)} adej={jarea(80)} pdej={jperim(80)}                             $ 16 units
Nsu5    a5    gt    vss   vss  nmos_lvt   nfin=160 asej={jarea(160)} psej={jperim(160)} adej={jarea(160)} pdej={jperim(160)}                        $ 32 units

Nss0    ma    t0    a0    vss  nmos_lvt   nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}                                  $ 5 uA a fin, small drop
Nss1    ma    t1    a1    vss  nmos_lvt   nfin=4 asej={jarea(4)} psej={jperim(4)} adej={jarea(4)} pdej={jperim(4)}                                  $ switch fins follow the unit count
Nss2    ma    t2    a2    vss  nmos_lvt   nfin=8 asej={jarea(8)} psej={jperim(8)} adej={jarea(8)} pdej={jperim(8)}                                  $ switch fins follow the unit count
Nss3    ma    t3    a3    vss  nmos_lvt   nfin=16 asej={jarea(16)} psej={jperim(16)} adej={jarea(16)} pdej={jperim(16)}                             $ switch fins follow the unit count
Nss4    ma    t4    a4    vss  nmos_lvt   nfin=32 asej={jarea(32)} psej={jperim(32)} adej={jarea(32)} pdej={jperim(32)}                             $ switch fins follow the unit count
Nss5    ma    t5    a5    vss  nmos_lvt   nfin=64 asej={jarea(64)} psej={jperim(64)} adej={jarea(64)} pdej={jperim(64)}                             $ switch fins follow the unit count
Nsgn    outn  t6b   ma    vss  nmos_lvt   nfin=64 asej={jarea(64)} psej={jperim(64)} adej={jarea(64)} pdej={jperim(64)}                             $ carries up to 63 units, 0.8 mA at ff
Nsgp    outp  t6    ma    vss  nmos_lvt   nfin=64 asej={jarea(64)} psej={jperim(64)} adej={jarea(64)} pdej={jperim(64)}                             $ as Nsgn

* ---- trim source half -----------------------------------------------------
Nfu0    b0    gt    vss   vss  nmos_lvt   nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}                                  $ 1 unit, a fifth of the sink unit before the mirror
Nfu1    b1    gt    vss   vss  nmos_lvt   nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}                                  $ 2 units
Nfu2    b2    gt    vss   vss  nmos_lvt   nfin=4 asej={jarea(4)} psej={jperim(4)} adej={jarea(4)} pdej={jperim(4)}                                  $ 4 units
Nfu3    b3    gt    vss   vss  nmos_lvt   nfin=8 asej={jarea(8)} psej={jperim(8)} adej={jarea(8)} pdej={jperim(8)}                                  $ 8 units
Nfu4    b4    gt    vss   vss  nmos_lvt   nfin=16 asej={jarea(16)} psej={jperim(16)} adej={jarea(16)} pdej={jperim(16)}                             $ 16 units
Nfu5    b5    gt    vss   vss  nmos_lvt   nfin=32 asej={jarea(32)} psej={jperim(32)} adej={jarea(32)} pdej={jperim(32)}                             $ 32 units

Nfs0    mb    t0    b0    vss  nmos_lvt   nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}                                  $ 2 uA a fin
Nfs1    mb    t1    b1    vss  nmos_lvt   nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}                                  $ switch fins follow the unit count
Nfs2    mb    t2    b2    vss  nmos_lvt   nfin=4 asej={jarea(4)} psej={jperim(4)} adej={jarea(4)} pdej={jperim(4)}                                  $ switch fins follow the unit count
Nfs3    mb    t3    b3    vss  nmos_lvt   nfin=8 asej={jarea(8)} psej={jperim(8)} adej={jarea(8)} pdej={jperim(8)}                                  $ switch fins follow the unit count
Nfs4    mb    t4    b4    vss  nmos_lvt   nfin=16 asej={jarea(16)} psej={jperim(16)} adej={jarea(16)} pdej={jperim(16)}                             $ switch fins follow the unit count
Nfs5    mb    t5    b5    vss  nmos_lvt   nfin=32 asej={jarea(32)} psej={jperim(32)} adej={jarea(32)} pdej={jperim(32)}                             $ switch fins follow the unit count
Nfgp    dp    t6b   mb    vss  nmos_lvt   nfin=16 asej={jarea(16)} psej={jperim(16)} adej={jarea(16)} pdej={jperim(16)}                             $ carries up to 63 feed units, 0.13 mA at tt
Nfgn    dn    t6    mb    vss  nmos_lvt   nfin=16 asej={jarea(16)} psej={jperim(16)} adej={jarea(16)} pdej={jperim(16)}                             $ as Nfgp
Npdp    dp    dp    vdd   vdd  pmos_lvt   nfin=20 asej={jarea(20)} psej={jperim(20)} adej={jarea(20)} pdej={jperim(20)}                             $ 6.5 uA a fin at the full code
Npop    outp  dp    vdd   vdd  pmos_lvt   nfin=128 asej={jarea(128)} psej={jperim(128)} adej={jarea(128)} pdej={jperim(128)}                        $ 1:6.4, a little above the sink half, as the lower vsd here costs current
Npdn    dn    dn    vdd   vdd  pmos_lvt   nfin=20 asej={jarea(20)} psej={jperim(20)} adej={jarea(20)} pdej={jperim(20)}                             $ as Npdp
Npon    outn  dn    vdd   vdd  pmos_lvt   nfin=128 asej={jarea(128)} psej={jperim(128)} adej={jarea(128)} pdej={jperim(128)}                        $ as Npop

Npt6    t6b   t6    vdd   vdd  pmos_lvt   nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}                                  $ minimum inverter
Nnt6    t6b   t6    vss   vss  nmos_lvt   nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}                                  $ minimum

* ---- calibration sinks ----------------------------------------------------
* In calibration the tails and the trim are off and the servo moves to these sinks, so the slicers
* are calibrated at their operating common mode.
Ncinv   calb  cal   vss   vss  nmos_lvt   nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}                                  $ minimum inverter
Npinv   calb  cal   vdd   vdd  pmos_lvt   nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}                                  $ 2 fins balance the minimum nmos
Ngcon   go    cal   gc    vss  nmos_lvt   nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}                                  $ gate line only, no dc current
Ngcoff  gc    calb  vss   vss  nmos_lvt   nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}                                  $ gate line only
Cgc     gc    vss   {100f*cap_scale}
Ncp     outp  gc    vss   vss  nmos_lvt   nfin=520 asej={jarea(520)} psej={jperim(520)} adej={jarea(520)} pdej={jperim(520)}                        $ fewer fins than a tail for the larger vds at the output
Ncn     outn  gc    vss   vss  nmos_lvt   nfin=520 asej={jarea(520)} psej={jperim(520)} adej={jarea(520)} pdej={jperim(520)}                        $ as Ncp

* ---- wire loads -----------------------------------------------------------
Cwoutp  outp  vss   {60*0.2f*cap_scale*wire_scale}   $ 60 um along the eight slicers
Cwoutn  outn  vss   {60*0.2f*cap_scale*wire_scale}
Cwinp   inp   vss   {0.15f*cap_scale*wire_scale}
Cwinn   inn   vss   {0.15f*cap_scale*wire_scale}
Cwsp    sp    vss   {0.15f*cap_scale*wire_scale}
Cwsn    sn    vss   {0.15f*cap_scale*wire_scale}
Cwicm   icm   vss   {0.15f*cap_scale*wire_scale}
Cwvref  vref  vss   {0.15f*cap_scale*wire_scale}
Cwrep   rep   vss   {0.15f*cap_scale*wire_scale}
Cwrs    rs    vss   {0.15f*cap_scale*wire_scale}
Cwea    ea    vss   {0.15f*cap_scale*wire_scale}
Cwes    es    vss   {0.15f*cap_scale*wire_scale}
Cwgt    gt    vss   {0.15f*cap_scale*wire_scale}
Cwgo    go    vss   {0.15f*cap_scale*wire_scale}
Cwgc    gc    vss   {0.15f*cap_scale*wire_scale}
Cwcal   cal   vss   {0.15f*cap_scale*wire_scale}
Cwcalb  calb  vss   {0.15f*cap_scale*wire_scale}
Cwibias ibias vss   {0.15f*cap_scale*wire_scale}
Cwma    ma    vss   {0.15f*cap_scale*wire_scale}
Cwmb    mb    vss   {0.15f*cap_scale*wire_scale}
Cwdp    dp    vss   {0.15f*cap_scale*wire_scale}
Cwdn    dn    vss   {0.15f*cap_scale*wire_scale}
Cwa0    a0    vss   {0.15f*cap_scale*wire_scale}
Cwa1    a1    vss   {0.15f*cap_scale*wire_scale}
Cwa2    a2    vss   {0.15f*cap_scale*wire_scale}
Cwa3    a3    vss   {0.15f*cap_scale*wire_scale}
Cwa4    a4    vss   {0.15f*cap_scale*wire_scale}
Cwa5    a5    vss   {0.15f*cap_scale*wire_scale}
Cwb0    b0    vss   {0.15f*cap_scale*wire_scale}
Cwb1    b1    vss   {0.15f*cap_scale*wire_scale}
Cwb2    b2    vss   {0.15f*cap_scale*wire_scale}
Cwb3    b3    vss   {0.15f*cap_scale*wire_scale}
Cwb4    b4    vss   {0.15f*cap_scale*wire_scale}
Cwb5    b5    vss   {0.15f*cap_scale*wire_scale}
Cwt0    t0    vss   {0.15f*cap_scale*wire_scale}
Cwt1    t1    vss   {0.15f*cap_scale*wire_scale}
Cwt2    t2    vss   {0.15f*cap_scale*wire_scale}
Cwt3    t3    vss   {0.15f*cap_scale*wire_scale}
Cwt4    t4    vss   {0.15f*cap_scale*wire_scale}
Cwt5    t5    vss   {0.15f*cap_scale*wire_scale}
Cwt6    t6    vss   {0.15f*cap_scale*wire_scale}
Cwt6b   t6b   vss   {0.15f*cap_scale*wire_scale}
.ends cml_gain
