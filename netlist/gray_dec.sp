* ============================================================================
* gray_dec.sp   PAM4 thermometer to Gray decoder
* ============================================================================
.subckt gray_dec dl dm dhb de msb lsb err vdd vss

* ---- msb = dm ---------------------------------------------------------------
Npm1     dmb   dm    vdd   vdd  pmos_lvt  nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}  $ first buffer stage, fanout of 2
Nm1     dmb   dm    vss   vss  nmos_lvt  nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}   $ first buffer stage, light load on the latch
Npm2     msb   dmb   vdd   vdd  pmos_lvt  nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}  $ drives the retimer beside the decoder
Nm2     msb   dmb   vss   vss  nmos_lvt  nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}   $ drives the retimer beside the decoder

* ---- err = de --------------------------------------------------------------
* The error bit takes the same two stages as msb. Straight from its latch it
* would change about 20 ps after the clock at ff, inside the retimer's hold.
Npe1     deb   de    vdd   vdd  pmos_lvt  nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}  $ same as the msb path
Ne1     deb   de    vss   vss  nmos_lvt  nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}   $ same as the msb path
Npe2     err   deb   vdd   vdd  pmos_lvt  nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}  $ same as the msb path
Ne2     err   deb   vss   vss  nmos_lvt  nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}   $ same as the msb path

* ---- lsb = dl and not dh ----------------------------------------------------
* A thermometer code never has dh above dl, so this equals dl xor dh. It is
* formed as a nand of dl and the high latch's complement output, then an
* inverter, so every path from a latch to lsb is two gates long, as msb's is:
* a single nor gate on dh changed lsb one gate after the latch at ff, inside
* the retimer's hold, and rose through its series pmos late at ss. The
* calibration reads (high parked at its top code, or low parked at its
* bottom code) keep their meaning.
Npl1     lsbb  dl    vdd   vdd  pmos_lvt  nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}  $ nand pull-up, as the msb first stage
Npl2     lsbb  dhb   vdd   vdd  pmos_lvt  nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}  $ nand pull-up, as the msb first stage
Nl1     lsbb  dl    nl    vss  nmos_lvt  nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jinner}     $ series pull-down, doubled against the stack
Nl2     nl    dhb   vss   vss  nmos_lvt  nfin=2 asej=0 psej=0 adej={jarea(2)} pdej={jperim(2)}                     $ series pull-down, doubled against the stack
Npl3     lsb   lsbb  vdd   vdd  pmos_lvt  nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}  $ drives the retimer beside the decoder, as msb
Nl3     lsb   lsbb  vss   vss  nmos_lvt  nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}   $ drives the retimer beside the decoder, as msb

* ---- wire loads -------------------------------------------------------------
Cwdl    dl    vss  {0.15f*cap_scale*wire_scale}
Cwdm    dm    vss  {0.15f*cap_scale*wire_scale}
Cwdhb   dhb   vss  {0.15f*cap_scale*wire_scale}
Cwde    de    vss  {0.15f*cap_scale*wire_scale}
Cwdeb   deb   vss  {0.15f*cap_scale*wire_scale}
Cwdmb   dmb   vss  {0.15f*cap_scale*wire_scale}
Cwlsbb  lsbb  vss  {0.15f*cap_scale*wire_scale}
Cwnl    nl    vss  {0.15f*cap_scale*wire_scale}
Cwmsb   msb   vss  {0.15f*cap_scale*wire_scale}
Cwlsb   lsb   vss  {0.15f*cap_scale*wire_scale}
Cwerr   err   vss  {0.15f*cap_scale*wire_scale}
.ends gray_dec
