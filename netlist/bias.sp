* ============================================================================
* bias.sp   bias-voltage lines mirrored from one 20 uA reference
* ============================================================================
.subckt bias iref ictle icml isq vdd vss

* ---- reference ------------------------------------------------------------
* The bench current source pushes 20 uA into iref.
Nref    iref  iref  vss   vss  nmos_lvt   nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}       $ 10 uA a fin, the line convention
Nsink   pd    iref  vss   vss  nmos_lvt   nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}       $ 1:1 copy into the pmos diode

* ---- pmos mirror ----------------------------------------------------------
Npd     pd    pd    vdd   vdd  pmos_lvt   nfin=12 asej={jarea(12)} psej={jperim(12)} adej={jarea(12)} pdej={jperim(12)}  $ low density brings vsg close to the vsd of the outputs
Npct    ictle pd    vdd   vdd  pmos_lvt   nfin=12 asej={jarea(12)} psej={jperim(12)} adej={jarea(12)} pdej={jperim(12)}  $ 20 uA per line
Npcm    icml  pd    vdd   vdd  pmos_lvt   nfin=12 asej={jarea(12)} psej={jperim(12)} adej={jarea(12)} pdej={jperim(12)}  $ as Npct
Npsq    isq   pd    vdd   vdd  pmos_lvt   nfin=12 asej={jarea(12)} psej={jperim(12)} adej={jarea(12)} pdej={jperim(12)}  $ as Npct

* ---- line diodes ----------------------------------------------------------
Ndct    ictle ictle vss   vss  nmos_lvt   nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}       $ line diode, 20 uA at 10 uA a fin
Ndcm    icml  icml  vss   vss  nmos_lvt   nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}       $ as Ndct
Ndsq    isq   isq   vss   vss  nmos_lvt   nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}       $ as Ndct

* ---- decoupling -----------------------------------------------------------
Cdct    ictle vss   {200f*cap_scale}                 $ holds each line against gate kick from its consumers
Cdcm    icml  vss   {200f*cap_scale}
Cdsq    isq   vss   {200f*cap_scale}

* ---- wire loads -----------------------------------------------------------
Cwiref  iref  vss   {0.15f*cap_scale*wire_scale}
Cwpd    pd    vss   {0.15f*cap_scale*wire_scale}
Cwct    ictle vss   {50*0.2f*cap_scale*wire_scale}   $ 50 um to the ctle
Cwcm    icml  vss   {50*0.2f*cap_scale*wire_scale}   $ 50 um to the cml_gain
Cwsq    isq   vss   {80*0.2f*cap_scale*wire_scale}   $ 80 um to the squelch
.ends bias
