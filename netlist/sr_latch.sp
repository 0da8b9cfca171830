* ============================================================================
* sr_latch.sp   NAND set-reset latch with active-low inputs
* ============================================================================
.subckt sr_latch s r q qb vdd vss

* ---- set side, q = nand(s, qb) ----------------------------------------------
Npqs     q     s     vdd   vdd  pmos_lvt  nfin=4 asej={jarea(4)} psej={jperim(4)} adej={jarea(4)} pdej={jperim(4)}  $ sets q in one pmos delay through the 5 um route
Npqf     q     qb    vdd   vdd  pmos_lvt  nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}  $ feedback, only holds the state
Nqs     q     s     nq    vss  nmos_lvt  nfin=4 asej={jarea(4)} psej={jinner} adej={jarea(4)} pdej={jperim(4)}      $ series pull-down, 4 fins drive the 5 um route to the decoder
Nqf     nq    qb    vss   vss  nmos_lvt  nfin=4 asej={jarea(4)} psej={jperim(4)} adej=0 pdej=0                      $ series pull-down, 4 fins drive the 5 um route to the decoder

* ---- reset side, qb = nand(r, q) --------------------------------------------
Npbr     qb    r     vdd   vdd  pmos_lvt  nfin=4 asej={jarea(4)} psej={jperim(4)} adej={jarea(4)} pdej={jperim(4)}  $ mirror of the set side
Npbf     qb    q     vdd   vdd  pmos_lvt  nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}  $ mirror of the set side
Nbr     qb    r     nqb   vss  nmos_lvt  nfin=4 asej={jarea(4)} psej={jinner} adej={jarea(4)} pdej={jperim(4)}      $ mirror of the set side
Nbf     nqb   q     vss   vss  nmos_lvt  nfin=4 asej={jarea(4)} psej={jperim(4)} adej=0 pdej=0                      $ mirror of the set side

* ---- wire loads -------------------------------------------------------------
Cws     s     vss  {0.15f*cap_scale*wire_scale}
Cwr     r     vss  {0.15f*cap_scale*wire_scale}
Cwq     q     vss  {0.15f*cap_scale*wire_scale}
Cwqb    qb    vss  {0.15f*cap_scale*wire_scale}
Cwnq    nq    vss  {0.15f*cap_scale*wire_scale}
Cwnqb   nqb   vss  {0.15f*cap_scale*wire_scale}
.ends sr_latch
