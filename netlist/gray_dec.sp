* ============================================================================
* gray_dec.sp   PAM4 thermometer to Gray decoder
* ============================================================================
.subckt gray_dec dl dm dh msb lsb vdd vss

* ---- msb = dm ---------------------------------------------------------------
Npm1     dmb   dm    vdd   vdd  pmos_lvt  nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}  $ first buffer stage, light load on the latch
Nm1     dmb   dm    vss   vss  nmos_lvt  nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}   $ first buffer stage, light load on the latch
Npm2     msb   dmb   vdd   vdd  pmos_lvt  nfin=3 asej={jarea(3)} psej={jperim(3)} adej={jarea(3)} pdej={jperim(3)}  $ drives the retimer beside the decoder
Nm2     msb   dmb   vss   vss  nmos_lvt  nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}   $ drives the retimer beside the decoder

* ---- input complements ------------------------------------------------------
Npl1     dlb   dl    vdd   vdd  pmos_lvt  nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}  $ complement for the xor, minimum
Nl1     dlb   dl    vss   vss  nmos_lvt  nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}   $ complement for the xor, minimum
Nph1     dhb   dh    vdd   vdd  pmos_lvt  nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}  $ complement for the xor, minimum
Nh1     dhb   dh    vss   vss  nmos_lvt  nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}   $ complement for the xor, minimum

* ---- xnor = aoi22(dl.dhb, dlb.dh) --------------------------------------------
Npx1     px    dl    vdd   vdd  pmos_lvt  nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}  $ series pmos pair, doubled against the stack
Npx2     px    dhb   vdd   vdd  pmos_lvt  nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}  $ series pmos pair, doubled against the stack
Npx3     xnr   dlb   px    vdd  pmos_lvt  nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}  $ series pmos pair, doubled against the stack
Npx4     xnr   dh    px    vdd  pmos_lvt  nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}  $ series pmos pair, doubled against the stack
Nx1     xnr   dl    na    vss  nmos_lvt  nfin=2 asej={jarea(2)} psej={jinner} adej={jarea(2)} pdej={jperim(2)}      $ series nmos pair, doubled against the stack
Nx2     na    dhb   vss   vss  nmos_lvt  nfin=2 asej={jarea(2)} psej={jperim(2)} adej=0 pdej=0                      $ series nmos pair, doubled against the stack
Nx3     xnr   dlb   nb    vss  nmos_lvt  nfin=2 asej={jarea(2)} psej={jinner} adej={jarea(2)} pdej={jperim(2)}      $ series nmos pair, doubled against the stack
Nx4     nb    dh    vss   vss  nmos_lvt  nfin=2 asej={jarea(2)} psej={jperim(2)} adej=0 pdej=0                      $ series nmos pair, doubled against the stack

* ---- lsb driver -------------------------------------------------------------
Npo      lsb   xnr   vdd   vdd  pmos_lvt  nfin=3 asej={jarea(3)} psej={jperim(3)} adej={jarea(3)} pdej={jperim(3)}  $ drives the retimer beside the decoder
No      lsb   xnr   vss   vss  nmos_lvt  nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}   $ drives the retimer beside the decoder

* ---- wire loads -------------------------------------------------------------
Cwdl    dl    vss  {0.15f*cap_scale*wire_scale}
Cwdm    dm    vss  {0.15f*cap_scale*wire_scale}
Cwdh    dh    vss  {0.15f*cap_scale*wire_scale}
Cwdmb   dmb   vss  {0.15f*cap_scale*wire_scale}
Cwdlb   dlb   vss  {0.15f*cap_scale*wire_scale}
Cwdhb   dhb   vss  {0.15f*cap_scale*wire_scale}
Cwpx    px    vss  {0.15f*cap_scale*wire_scale}
Cwxnr   xnr   vss  {0.15f*cap_scale*wire_scale}
Cwna    na    vss  {0.15f*cap_scale*wire_scale}
Cwnb    nb    vss  {0.15f*cap_scale*wire_scale}
Cwmsb   msb   vss  {0.15f*cap_scale*wire_scale}
Cwlsb   lsb   vss  {0.15f*cap_scale*wire_scale}
.ends gray_dec
