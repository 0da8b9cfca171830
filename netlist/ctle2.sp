* ============================================================================
* ctle2.sp   second source-degenerated CTLE with 2-bit peaking
* ============================================================================
.subckt ctle2 inp inn outp outn pk0 pk1 ibias vdd vss os_in=0

* ---- loads ----------------------------------------------------------------
Rlp     vdd   outp  {140*res_scale}                  $ 1.6 mA at tt for 0.32 vdd, the lowest load within the power budget
Rln     vdd   outn  {140*res_scale}

* ---- input pair -----------------------------------------------------------
* The input and output sit at the same 0.68 vdd, so the pair's vds at rest is about its vgs, and
* at full swing one device loses its output half-swing plus the rise of its source. The pair is
* therefore rvt, whose higher threshold lifts vgs and the sources with it, to keep that device
* out of deep triode at ss. The kit lowers the threshold for a positive delvtrand, so the inp
* device takes -os_in/2 and a positive os_in moves the input-referred offset positive.
Nip     outn  inp   sp    vss  nmos_rvt   nfin=1100 delvtrand={-os_in/2} asej={jarea(1100)} psej={jperim(1100)} adej={jarea(1100)} pdej={jperim(1100)}  $ 1.5 uA a fin, near weak inversion for the gm that the peaking needs
Nin     outp  inn   sn    vss  nmos_rvt   nfin=1100 delvtrand={os_in/2} asej={jarea(1100)} psej={jperim(1100)} adej={jarea(1100)} pdej={jperim(1100)}   $ as Nip

* ---- split tails ----------------------------------------------------------
Ntp     sp    gt    vss   vss  nmos_lvt   nfin=1400 asej={jarea(1400)} psej={jperim(1400)} adej={jarea(1400)} pdej={jperim(1400)}                    $ about 1 uA a fin holds vdsat near its floor at ss
Ntn     sn    gt    vss   vss  nmos_lvt   nfin=1400 asej={jarea(1400)} psej={jperim(1400)} adej={jarea(1400)} pdej={jperim(1400)}                    $ as Ntp

* ---- common-mode servo ---------------------------------------------------
* The tail gate is servoed so that a 1:16 replica half circuit sits at 0.68 vdd, the cml_gain
* input of the single-stage front end. The wide tails sit at a low gate voltage, so the mirror
* load is rvt to bring the amplifier's balanced output down to it. With lvt loads the low gain of
* this amplifier left the output common mode visibly low at ss.
Rcmp    inp   icm   {20k*res_scale}                  $ input common-mode sense, negligible beside the ctle load
Rcmn    inn   icm   {20k*res_scale}
Rref1   vdd   vref  {10k*res_scale}                  $ 0.68 vdd, 0.476 V at tt
Rref2   vref  vss   {21.25k*res_scale}
Rrep    vdd   rep   {2240*res_scale}                 $ 16 times the load
Nrin    rep   icm   rs    vss  nmos_rvt   nfin=69 asej={jarea(69)} psej={jperim(69)} adej={jarea(69)} pdej={jperim(69)}                             $ 1/16 of the input device
Nrep    rs    gt    vss   vss  nmos_lvt   nfin=88 asej={jarea(88)} psej={jperim(88)} adej={jarea(88)} pdej={jperim(88)}                             $ 1/16 of a tail
Nea     ea    rep   es    vss  nmos_lvt   nfin=4 asej={jarea(4)} psej={jperim(4)} adej={jarea(4)} pdej={jperim(4)}                                  $ error amplifier pair, 10 uA a side
Neb     gt    vref  es    vss  nmos_lvt   nfin=4 asej={jarea(4)} psej={jperim(4)} adej={jarea(4)} pdej={jperim(4)}                                  $ as Nea
Nepa    ea    ea    vdd   vdd  pmos_rvt   nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}                                  $ mirror load
Nepb    gt    ea    vdd   vdd  pmos_rvt   nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}                                  $ as Nepa
Netl    es    ibias vss   vss  nmos_lvt   nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}                                  $ 20 uA mirrored from the ctle line, gate only on the line
Cgt     gt    vss   {200f*cap_scale}                 $ dominant pole of the servo

* ---- degeneration ---------------------------------------------------------
Rs      sp    sn    {360*res_scale}                  $ DC gain a little under unity, traded for peaking
Cs      sp    sn    {30f*cap_scale}                  $ fixed part, the flat code 00

* ---- peaking slices -------------------------------------------------------
* Each slice is a pair of capacitors to a grounding switch, so the switch sees a full gate drive.
* pk1 carries only a little more than pk0: a wider spread would put the peak of code 01 above
* 13 GHz at ff or that of code 11 below 7 GHz at ss.
Cp0p    sp    x0p   {168f*cap_scale}                 $ 84 fF differential for pk0
Cp0n    sn    x0n   {168f*cap_scale}
Nsw0p   x0p   pk0   vss   vss  nmos_lvt   nfin=504 asej={jarea(504)} psej={jperim(504)} adej={jarea(504)} pdej={jperim(504)}                        $ 3 fins a fF puts the slice corner above 50 GHz at ss
Nsw0n   x0n   pk0   vss   vss  nmos_lvt   nfin=504 asej={jarea(504)} psej={jperim(504)} adej={jarea(504)} pdej={jperim(504)}                        $ as Nsw0p
Cp1p    sp    x1p   {184f*cap_scale}                 $ 92 fF differential for pk1
Cp1n    sn    x1n   {184f*cap_scale}
Nsw1p   x1p   pk1   vss   vss  nmos_lvt   nfin=552 asej={jarea(552)} psej={jperim(552)} adej={jarea(552)} pdej={jperim(552)}                        $ 3 fins a fF, as the pk0 switch
Nsw1n   x1n   pk1   vss   vss  nmos_lvt   nfin=552 asej={jarea(552)} psej={jperim(552)} adej={jarea(552)} pdej={jperim(552)}                        $ as Nsw1p

* ---- wire loads -----------------------------------------------------------
Cwinp   inp   vss   {10*0.2f*cap_scale*wire_scale}   $ 10 um from the ctle
Cwinn   inn   vss   {10*0.2f*cap_scale*wire_scale}
Cwoutp  outp  vss   {20*0.2f*cap_scale*wire_scale}   $ 20 um to the cml_gain
Cwoutn  outn  vss   {20*0.2f*cap_scale*wire_scale}
Cwsp    sp    vss   {0.15f*cap_scale*wire_scale}
Cwsn    sn    vss   {0.15f*cap_scale*wire_scale}
Cwx0p   x0p   vss   {0.15f*cap_scale*wire_scale}
Cwx0n   x0n   vss   {0.15f*cap_scale*wire_scale}
Cwx1p   x1p   vss   {0.15f*cap_scale*wire_scale}
Cwx1n   x1n   vss   {0.15f*cap_scale*wire_scale}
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
.ends ctle2
