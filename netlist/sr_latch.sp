* ============================================================================
* sr_latch.sp   NAND set-reset latch with active-low inputs
* ============================================================================
.subckt sr_latch s r q qb vdd vss

* ---- set side, q = nand(s, qb) ----------------------------------------------
Npqs     q     s     vdd   vdd  pmos_slvt nfin=6 asej={jarea(6)} psej={jperim(6)} adej={jarea(6)} pdej={jperim(6)}  $ slvt, 6 fins set q within the precharge edge at ss with doubled 5 um routes
Npqf     q     qb    vdd   vdd  pmos_lvt  nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}  $ feedback, only holds the state
Nqs     q     s     nq    vss  nmos_slvt nfin=6 asej={jarea(6)} psej={jinner} adej={jarea(6)} pdej={jperim(6)}      $ series pull-down, slvt, 6 fins drive the 5 um route to the decoder
Nqf     nq    qb    vss   vss  nmos_slvt nfin=6 asej={jarea(6)} psej={jperim(6)} adej=0 pdej=0                      $ series pull-down, slvt, 6 fins drive the 5 um route to the decoder

* ---- reset side, qb = nand(r, q) --------------------------------------------
Npbr     qb    r     vdd   vdd  pmos_slvt nfin=6 asej={jarea(6)} psej={jperim(6)} adej={jarea(6)} pdej={jperim(6)}  $ mirror of the set side
Npbf     qb    q     vdd   vdd  pmos_lvt  nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}  $ mirror of the set side
Nbr     qb    r     nqb   vss  nmos_slvt nfin=6 asej={jarea(6)} psej={jinner} adej={jarea(6)} pdej={jperim(6)}      $ mirror of the set side
Nbf     nqb   q     vss   vss  nmos_slvt nfin=6 asej={jarea(6)} psej={jperim(6)} adej=0 pdej=0                      $ mirror of the set side

* ---- wire loads -------------------------------------------------------------
Cws     s     vss  {0.15f*cap_scale*wire_scale}
Cwr     r     vss  {0.15f*cap_scale*wire_scale}
Cwq     q     vss  {0.15f*cap_scale*wire_scale}
Cwqb    qb    vss  {0.15f*cap_scale*wire_scale}
Cwnq    nq    vss  {0.15f*cap_scale*wire_scale}
Cwnqb   nqb   vss  {0.15f*cap_scale*wire_scale}
.ends sr_latch
