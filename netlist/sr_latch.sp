* ============================================================================
* sr_latch.sp   NAND set-reset latch with active-low inputs
* ============================================================================
.subckt sr_latch s r q qb vdd vss

* ---- set side, q = nand(s, qb) ----------------------------------------------
Npqs     q     s     vdd   vdd  pmos_lvt  nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}  $ sets q in one pmos delay, the critical edge
Npqf     q     qb    vdd   vdd  pmos_lvt  nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}  $ feedback, only holds the state
Nqs     q     s     nq    vss  nmos_lvt  nfin=2 asej={jarea(2)} psej={jinner} adej={jarea(2)} pdej={jperim(2)}      $ series pull-down, 2 fins against the stack
Nqf     nq    qb    vss   vss  nmos_lvt  nfin=2 asej={jarea(2)} psej={jperim(2)} adej=0 pdej=0                      $ series pull-down, 2 fins against the stack

* ---- reset side, qb = nand(r, q) --------------------------------------------
Npbr     qb    r     vdd   vdd  pmos_lvt  nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}  $ mirror of the set side
Npbf     qb    q     vdd   vdd  pmos_lvt  nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}  $ mirror of the set side
Nbr     qb    r     nqb   vss  nmos_lvt  nfin=2 asej={jarea(2)} psej={jinner} adej={jarea(2)} pdej={jperim(2)}      $ mirror of the set side
Nbf     nqb   q     vss   vss  nmos_lvt  nfin=2 asej={jarea(2)} psej={jperim(2)} adej=0 pdej=0                      $ mirror of the set side

* ---- wire loads -------------------------------------------------------------
Cws     s     vss  {0.15f*cap_scale*wire_scale}
Cwr     r     vss  {0.15f*cap_scale*wire_scale}
Cwq     q     vss  {0.15f*cap_scale*wire_scale}
Cwqb    qb    vss  {0.15f*cap_scale*wire_scale}
Cwnq    nq    vss  {0.15f*cap_scale*wire_scale}
Cwnqb   nqb   vss  {0.15f*cap_scale*wire_scale}
.ends sr_latch
