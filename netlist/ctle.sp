* ============================================================================
* ctle.sp   source-degenerated CTLE with 2-bit peaking
* ============================================================================
.subckt ctle inp inn outp outn pk0 pk1 cal ibias vdd vss os_in=0

* ---- loads ----------------------------------------------------------------
* The load is lower than the ctle's own gain would want, so that it swings less and the cml_gain
* takes the gain. The ctle then expands by 2 to 4% at tt and ff, which offsets part of the
* cml_gain's compression there.
Rlp     vdd   outp  {127.5*res_scale}                $ 0.22 V drop at 1.75 mA a side
Rln     vdd   outn  {127.5*res_scale}

* ---- input pair -----------------------------------------------------------
* The kit lowers the threshold for a positive delvtrand, so the inp device takes -os_in/2 and a
* positive os_in moves the input-referred offset positive.
Nip     outn  inp   sp    vss  nmos_slvt  nfin=300  delvtrand={-os_in/2} asej={jarea(300)} psej={jperim(300)} adej={jarea(300)} pdej={jperim(300)}  $ 6 uA a fin lifts the sources clear of the tails at the 0.43 V input of ss
Nin     outp  inn   sn    vss  nmos_slvt  nfin=300  delvtrand={os_in/2} asej={jarea(300)} psej={jperim(300)} adej={jarea(300)} pdej={jperim(300)}   $ as Nip

* ---- split tails ----------------------------------------------------------
Ntp     sp    gt    vss   vss  nmos_lvt   nfin=600 asej={jarea(600)} psej={jperim(600)} adej={jarea(600)} pdej={jperim(600)}                        $ 1.75 mA at about 3 uA a fin, low vdsat for the off side at ss
Ntn     sn    gt    vss   vss  nmos_lvt   nfin=600 asej={jarea(600)} psej={jperim(600)} adej={jarea(600)} pdej={jperim(600)}                        $ as Ntp

* ---- common-mode servo ---------------------------------------------------
* The tail gate is servoed so that a 1:16 replica half circuit sits at 0.68 vdd, which holds the
* output at or above 0.45 V at ss and no higher than the cml_gain pair can take at ff.
Rcmp    inp   icm   {20k*res_scale}                  $ input common-mode sense, negligible beside the termination
Rcmn    inn   icm   {20k*res_scale}
Rref1   vdd   vref  {10k*res_scale}                  $ 0.68 vdd, 0.476 V at tt
Rref2   vref  vss   {21.25k*res_scale}
Rrep    vdd   rep   {2040*res_scale}                 $ 16 times the load
Nrin    rep   icm   rs    vss  nmos_slvt  nfin=19 asej={jarea(19)} psej={jperim(19)} adej={jarea(19)} pdej={jperim(19)}                             $ 1/16 of the input device
Nrep    rs    gt    vss   vss  nmos_lvt   nfin=38 asej={jarea(38)} psej={jperim(38)} adej={jarea(38)} pdej={jperim(38)}                             $ 1/16 of a tail
Nea     ea    rep   es    vss  nmos_lvt   nfin=4 asej={jarea(4)} psej={jperim(4)} adej={jarea(4)} pdej={jperim(4)}                                  $ error amplifier pair, 10 uA a side
Neb     gt    vref  es    vss  nmos_lvt   nfin=4 asej={jarea(4)} psej={jperim(4)} adej={jarea(4)} pdej={jperim(4)}                                  $ as Nea
Nepa    ea    ea    vdd   vdd  pmos_lvt   nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}                                  $ mirror load
Nepb    gt    ea    vdd   vdd  pmos_lvt   nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}                                  $ as Nepa
Netl    es    ibias vss   vss  nmos_lvt   nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}                                  $ 20 uA from the line
Cgt     gt    vss   {200f*cap_scale}                 $ dominant pole of the servo, holds the tail gates against source kick

* ---- degeneration ---------------------------------------------------------
Rs      sp    sn    {380*res_scale}                  $ sets the -3 dB low-frequency gain
Cs      sp    sn    {60f*cap_scale}                  $ fixed part, the zero of code 00

* ---- peaking slices -------------------------------------------------------
* Each slice is a pair of capacitors to a grounding switch, so the switch sees a full gate drive.
Cp0p    sp    x0p   {160f*cap_scale}                 $ 80 fF differential for pk0
Cp0n    sn    x0n   {160f*cap_scale}
Nsw0p   x0p   pk0   vss   vss  nmos_lvt   nfin=64 asej={jarea(64)} psej={jperim(64)} adej={jarea(64)} pdej={jperim(64)}                             $ on resistance well below the slice reactance at 8 GHz
Nsw0n   x0n   pk0   vss   vss  nmos_lvt   nfin=64 asej={jarea(64)} psej={jperim(64)} adej={jarea(64)} pdej={jperim(64)}                             $ as Nsw0p
Cp1p    sp    x1p   {320f*cap_scale}                 $ 160 fF differential for pk1
Cp1n    sn    x1n   {320f*cap_scale}
Nsw1p   x1p   pk1   vss   vss  nmos_lvt   nfin=128 asej={jarea(128)} psej={jperim(128)} adej={jarea(128)} pdej={jperim(128)}                        $ twice the pk0 switch for twice the capacitance
Nsw1n   x1n   pk1   vss   vss  nmos_lvt   nfin=128 asej={jarea(128)} psej={jperim(128)} adej={jarea(128)} pdej={jperim(128)}                        $ as Nsw1p

* ---- output pole ----------------------------------------------------------
Clp     outp  vss   {60f*cap_scale}                  $ holds the 8 GHz boost with the lower load
Cln     outn  vss   {60f*cap_scale}

* ---- calibration short ----------------------------------------------------
Ncinv   calb  cal   vss   vss  nmos_lvt   nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}                                  $ minimum inverter for the pmos gate
Npinv   calb  cal   vdd   vdd  pmos_lvt   nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}                                  $ 2 fins balance the minimum nmos
Nshn    inp   cal   inn   vss  nmos_slvt  nfin=24 asej={jarea(24)} psej={jperim(24)} adej={jarea(24)} pdej={jperim(24)}                             $ sized against the pad capacitance budget
Nshp    inp   calb  inn   vdd  pmos_slvt  nfin=24 asej={jarea(24)} psej={jperim(24)} adej={jarea(24)} pdej={jperim(24)}                             $ conducts at the 0.45 V input where the nmos is weak

* ---- wire loads -----------------------------------------------------------
Cwinp   inp   vss   {10*0.2f*cap_scale*wire_scale}   $ 10 um from the termination
Cwinn   inn   vss   {10*0.2f*cap_scale*wire_scale}
Cwoutp  outp  vss   {20*0.2f*cap_scale*wire_scale}   $ 20 um to the cml_gain
Cwoutn  outn  vss   {20*0.2f*cap_scale*wire_scale}
Cwsp    sp    vss   {0.15f*cap_scale*wire_scale}
Cwsn    sn    vss   {0.15f*cap_scale*wire_scale}
Cwx0p   x0p   vss   {0.15f*cap_scale*wire_scale}
Cwx0n   x0n   vss   {0.15f*cap_scale*wire_scale}
Cwx1p   x1p   vss   {0.15f*cap_scale*wire_scale}
Cwx1n   x1n   vss   {0.15f*cap_scale*wire_scale}
Cwcal   cal   vss   {0.15f*cap_scale*wire_scale}
Cwcalb  calb  vss   {0.15f*cap_scale*wire_scale}
Cwpk0   pk0   vss   {0.15f*cap_scale*wire_scale}
Cwpk1   pk1   vss   {0.15f*cap_scale*wire_scale}
Cwib    ibias vss   {0.15f*cap_scale*wire_scale}
Cwicm   icm   vss   {0.15f*cap_scale*wire_scale}
Cwvref  vref  vss   {0.15f*cap_scale*wire_scale}
Cwrep   rep   vss   {0.15f*cap_scale*wire_scale}
Cwrs    rs    vss   {0.15f*cap_scale*wire_scale}
Cwea    ea    vss   {0.15f*cap_scale*wire_scale}
Cwes    es    vss   {0.15f*cap_scale*wire_scale}
Cwgt    gt    vss   {0.15f*cap_scale*wire_scale}
.ends ctle
