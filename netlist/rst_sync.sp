* ============================================================================
* rst_sync.sp   two-flop retiming of the chip reset on CK0
* ============================================================================
.subckt rst_sync ck rst_n rst vdd vss

* ---- local clock complement
Nnc     ckb   ck    vss   vss   nmos_lvt  nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}       $ drives four transfer gates and two keepers
Npc     ckb   ck    vdd   vdd   pmos_lvt  nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}       $ drives four transfer gates and two keepers

* ---- first flop, master
Nn1a    rst_n ckb   m1a   vss   nmos_lvt  nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}       $ slow asynchronous input, minimum gate
Np1a    rst_n ck    m1a   vdd   pmos_lvt  nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}       $ slow asynchronous input, minimum gate
Nn1b    m1b   m1a   vss   vss   nmos_lvt  nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}       $ forward inverter, regenerates a metastable level
Np1b    m1b   m1a   vdd   vdd   pmos_lvt  nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}       $ forward inverter, regenerates a metastable level
Nn1c    m1f   m1b   vss   vss   nmos_lvt  nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}       $ keeper inverter, minimum
Np1c    m1f   m1b   vdd   vdd   pmos_lvt  nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}       $ keeper inverter, minimum
Nn1d    m1f   ck    m1a   vss   nmos_lvt  nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}       $ keeper gate, minimum
Np1d    m1f   ckb   m1a   vdd   pmos_lvt  nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}       $ keeper gate, minimum

* ---- first flop, slave
Nn2a    m1b   ck    s1a   vss   nmos_lvt  nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}       $ transfer gate, one full cycle to settle
Np2a    m1b   ckb   s1a   vdd   pmos_lvt  nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}       $ transfer gate, one full cycle to settle
Nn2b    s1b   s1a   vss   vss   nmos_lvt  nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}       $ forward inverter, drives the second flop
Np2b    s1b   s1a   vdd   vdd   pmos_lvt  nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}       $ forward inverter, drives the second flop
Nn2c    s1f   s1b   vss   vss   nmos_lvt  nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}       $ keeper inverter, minimum
Np2c    s1f   s1b   vdd   vdd   pmos_lvt  nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}       $ keeper inverter, minimum
Nn2d    s1f   ckb   s1a   vss   nmos_lvt  nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}       $ keeper gate, minimum
Np2d    s1f   ck    s1a   vdd   pmos_lvt  nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}       $ keeper gate, minimum

* ---- second flop, master
Nn3a    s1b   ckb   m2a   vss   nmos_lvt  nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}       $ transfer gate, one full cycle to settle
Np3a    s1b   ck    m2a   vdd   pmos_lvt  nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}       $ transfer gate, one full cycle to settle
Nn3b    m2b   m2a   vss   vss   nmos_lvt  nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}       $ forward inverter, drives the slave gate
Np3b    m2b   m2a   vdd   vdd   pmos_lvt  nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}       $ forward inverter, drives the slave gate
Nn3c    m2f   m2b   vss   vss   nmos_lvt  nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}       $ keeper inverter, minimum
Np3c    m2f   m2b   vdd   vdd   pmos_lvt  nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}       $ keeper inverter, minimum
Nn3d    m2f   ck    m2a   vss   nmos_lvt  nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}       $ keeper gate, minimum
Np3d    m2f   ckb   m2a   vdd   pmos_lvt  nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}       $ keeper gate, minimum

* ---- second flop, slave
Nn4a    m2b   ck    s2a   vss   nmos_lvt  nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}       $ transfer gate on the clock-to-rst path
Np4a    m2b   ckb   s2a   vdd   pmos_lvt  nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}       $ transfer gate on the clock-to-rst path
Nn4b    s2b   s2a   vss   vss   nmos_lvt  nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}       $ keeper inverter, minimum
Np4b    s2b   s2a   vdd   vdd   pmos_lvt  nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}       $ keeper inverter, minimum
Nn4c    s2f   s2b   vss   vss   nmos_lvt  nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}       $ keeper inverter, minimum
Np4c    s2f   s2b   vdd   vdd   pmos_lvt  nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}       $ keeper inverter, minimum
Nn4d    s2f   ckb   s2a   vss   nmos_lvt  nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}       $ keeper gate, minimum
Np4d    s2f   ck    s2a   vdd   pmos_lvt  nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}       $ keeper gate, minimum

* ---- rst driver
Nn5a    rb    s2a   vss   vss   nmos_lvt  nfin=3 asej={jarea(3)} psej={jperim(3)} adej={jarea(3)} pdej={jperim(3)}       $ fanout of about 4 into the driver
Np5a    rb    s2a   vdd   vdd   pmos_lvt  nfin=3 asej={jarea(3)} psej={jperim(3)} adej={jarea(3)} pdej={jperim(3)}       $ fanout of about 4 into the driver
Nn5b    rst   rb    vss   vss   nmos_lvt  nfin=10 asej={jarea(10)} psej={jperim(10)} adej={jarea(10)} pdej={jperim(10)}  $ 40 um and three demux2 inputs
Np5b    rst   rb    vdd   vdd   pmos_lvt  nfin=12 asej={jarea(12)} psej={jperim(12)} adej={jarea(12)} pdej={jperim(12)}  $ p/n ratio for equal edges

* ---- wire loads
Cwck    ck    vss   {0.15f*cap_scale*wire_scale}
Cwckb   ckb   vss   {0.15f*cap_scale*wire_scale}
Cwrn    rst_n vss   {0.15f*cap_scale*wire_scale}
Cwm1a   m1a   vss   {0.15f*cap_scale*wire_scale}
Cwm1b   m1b   vss   {0.15f*cap_scale*wire_scale}
Cwm1f   m1f   vss   {0.15f*cap_scale*wire_scale}
Cws1a   s1a   vss   {0.15f*cap_scale*wire_scale}
Cws1b   s1b   vss   {0.15f*cap_scale*wire_scale}
Cws1f   s1f   vss   {0.15f*cap_scale*wire_scale}
Cwm2a   m2a   vss   {0.15f*cap_scale*wire_scale}
Cwm2b   m2b   vss   {0.15f*cap_scale*wire_scale}
Cwm2f   m2f   vss   {0.15f*cap_scale*wire_scale}
Cws2a   s2a   vss   {0.15f*cap_scale*wire_scale}
Cws2b   s2b   vss   {0.15f*cap_scale*wire_scale}
Cws2f   s2f   vss   {0.15f*cap_scale*wire_scale}
Cwrb    rb    vss   {0.15f*cap_scale*wire_scale}
Cwrst   rst   vss   {40*0.2f*cap_scale*wire_scale}      $ 40 um to the reset alignment beside the dividers
.ends rst_sync
