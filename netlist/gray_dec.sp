* ============================================================================
* gray_dec.sp   PAM4 thermometer to Gray decoder
* ============================================================================
.subckt gray_dec dl dm dh de msb lsb err vdd vss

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
* A thermometer code never has dh above dl, so this equals dl xor dh in one
* gate less. The calibration reads (high parked at its top code, or low parked
* at its bottom code) keep their meaning.
Npl1     dlb   dl    vdd   vdd  pmos_lvt  nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}  $ complement of dl, drives one nor input
Nl1     dlb   dl    vss   vss  nmos_lvt  nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}   $ complement of dl, light load on the latch
Npx1     px    dlb   vdd   vdd  pmos_lvt  nfin=4 asej={jarea(4)} psej={jperim(4)} adej={jarea(4)} pdej={jinner}     $ series pmos pair, doubled against the stack
Npx2     lsb   dh    px    vdd  pmos_lvt  nfin=4 asej=0 psej=0 adej={jarea(4)} pdej={jperim(4)}                     $ series pmos pair, doubled against the stack
Nx1     lsb   dlb   vss   vss  nmos_lvt  nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}   $ nor pull-down, drives the retimer
Nx2     lsb   dh    vss   vss  nmos_lvt  nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}   $ nor pull-down, drives the retimer

* ---- wire loads -------------------------------------------------------------
Cwdl    dl    vss  {0.15f*cap_scale*wire_scale}
Cwdm    dm    vss  {0.15f*cap_scale*wire_scale}
Cwdh    dh    vss  {0.15f*cap_scale*wire_scale}
Cwde    de    vss  {0.15f*cap_scale*wire_scale}
Cwdeb   deb   vss  {0.15f*cap_scale*wire_scale}
Cwdmb   dmb   vss  {0.15f*cap_scale*wire_scale}
Cwdlb   dlb   vss  {0.15f*cap_scale*wire_scale}
Cwpx    px    vss  {0.15f*cap_scale*wire_scale}
Cwmsb   msb   vss  {0.15f*cap_scale*wire_scale}
Cwlsb   lsb   vss  {0.15f*cap_scale*wire_scale}
Cwerr   err   vss  {0.15f*cap_scale*wire_scale}
.ends gray_dec
