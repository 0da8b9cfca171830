* ============================================================================
* demux2.sp   1:2 latch demultiplexer with retimed outputs
* ============================================================================
.subckt demux2 d ck ckb q0 q1 vdd vss

* ---- q1 path, sampled at ck rising
Nna1    d     ckb   a1    vss   nmos_lvt  nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}  $ sampling gate, settles within a 125 ps bit
Npa1    d     ck    a1    vdd   pmos_lvt  nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}  $ sampling gate, settles within a 125 ps bit
Nna2    a2    a1    vss   vss   nmos_lvt  nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}  $ forward inverter
Npa2    a2    a1    vdd   vdd   pmos_lvt  nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}  $ forward inverter
Nna3    af1   a2    vss   vss   nmos_lvt  nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}  $ keeper inverter, minimum
Npa3    af1   a2    vdd   vdd   pmos_lvt  nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}  $ keeper inverter, minimum
Nna4    af1   ck    a1    vss   nmos_lvt  nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}  $ keeper gate, minimum
Npa4    af1   ckb   a1    vdd   pmos_lvt  nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}  $ keeper gate, minimum

Nna5    a2    ck    a3    vss   nmos_lvt  nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}  $ retiming gate
Npa5    a2    ckb   a3    vdd   pmos_lvt  nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}  $ retiming gate
Nna6    q1    a3    vss   vss   nmos_lvt  nfin=3 asej={jarea(3)} psej={jperim(3)} adej={jarea(3)} pdej={jperim(3)}  $ output driver, 20 um and one gate load
Npa6    q1    a3    vdd   vdd   pmos_lvt  nfin=3 asej={jarea(3)} psej={jperim(3)} adej={jarea(3)} pdej={jperim(3)}  $ output driver, 20 um and one gate load
Nna7    af2   q1    vss   vss   nmos_lvt  nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}  $ keeper inverter, minimum
Npa7    af2   q1    vdd   vdd   pmos_lvt  nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}  $ keeper inverter, minimum
Nna8    af2   ckb   a3    vss   nmos_lvt  nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}  $ keeper gate, minimum
Npa8    af2   ck    a3    vdd   pmos_lvt  nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}  $ keeper gate, minimum

* ---- q0 path, sampled at ck falling and held to the next rising edge
Nnb1    d     ck    b1    vss   nmos_lvt  nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}  $ sampling gate, settles within a 125 ps bit
Npb1    d     ckb   b1    vdd   pmos_lvt  nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}  $ sampling gate, settles within a 125 ps bit
Nnb2    b2    b1    vss   vss   nmos_lvt  nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}  $ forward inverter
Npb2    b2    b1    vdd   vdd   pmos_lvt  nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}  $ forward inverter
Nnb3    bf1   b2    vss   vss   nmos_lvt  nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}  $ keeper inverter, minimum
Npb3    bf1   b2    vdd   vdd   pmos_lvt  nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}  $ keeper inverter, minimum
Nnb4    bf1   ckb   b1    vss   nmos_lvt  nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}  $ keeper gate, minimum
Npb4    bf1   ck    b1    vdd   pmos_lvt  nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}  $ keeper gate, minimum

Nnb5    b2    ckb   b3    vss   nmos_lvt  nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}  $ half a period to settle, minimum
Npb5    b2    ck    b3    vdd   pmos_lvt  nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}  $ half a period to settle, minimum
Nnb6    b4    b3    vss   vss   nmos_lvt  nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}  $ forward inverter, minimum
Npb6    b4    b3    vdd   vdd   pmos_lvt  nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}  $ forward inverter, minimum
Nnb7    bf2   b4    vss   vss   nmos_lvt  nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}  $ keeper inverter, minimum
Npb7    bf2   b4    vdd   vdd   pmos_lvt  nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}  $ keeper inverter, minimum
Nnb8    bf2   ck    b3    vss   nmos_lvt  nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}  $ keeper gate, minimum
Npb8    bf2   ckb   b3    vdd   pmos_lvt  nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}  $ keeper gate, minimum

Nnb9    b4    ck    b5    vss   nmos_lvt  nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}  $ retiming gate, same as the q1 path
Npb9    b4    ckb   b5    vdd   pmos_lvt  nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}  $ retiming gate, same as the q1 path
Nnb10   b6    b5    vss   vss   nmos_lvt  nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}  $ forward inverter
Npb10   b6    b5    vdd   vdd   pmos_lvt  nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}  $ forward inverter
Nnb11   bf3   b6    vss   vss   nmos_lvt  nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}  $ keeper inverter, minimum
Npb11   bf3   b6    vdd   vdd   pmos_lvt  nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}  $ keeper inverter, minimum
Nnb12   bf3   ckb   b5    vss   nmos_lvt  nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}  $ keeper gate, minimum
Npb12   bf3   ck    b5    vdd   pmos_lvt  nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}  $ keeper gate, minimum
Nnb13   q0    b6    vss   vss   nmos_lvt  nfin=3 asej={jarea(3)} psej={jperim(3)} adej={jarea(3)} pdej={jperim(3)}  $ output driver, same as q1
Npb13   q0    b6    vdd   vdd   pmos_lvt  nfin=3 asej={jarea(3)} psej={jperim(3)} adej={jarea(3)} pdej={jperim(3)}  $ output driver, same as q1

* ---- wire loads
Cwd     d     vss   {0.15f*cap_scale*wire_scale}
Cwck    ck    vss   {0.15f*cap_scale*wire_scale}
Cwckb   ckb   vss   {0.15f*cap_scale*wire_scale}
Cwa1    a1    vss   {0.15f*cap_scale*wire_scale}
Cwa2    a2    vss   {0.15f*cap_scale*wire_scale}
Cwa3    a3    vss   {0.15f*cap_scale*wire_scale}
Cwaf1   af1   vss   {0.15f*cap_scale*wire_scale}
Cwaf2   af2   vss   {0.15f*cap_scale*wire_scale}
Cwb1    b1    vss   {0.15f*cap_scale*wire_scale}
Cwb2    b2    vss   {0.15f*cap_scale*wire_scale}
Cwb3    b3    vss   {0.15f*cap_scale*wire_scale}
Cwb4    b4    vss   {0.15f*cap_scale*wire_scale}
Cwb5    b5    vss   {0.15f*cap_scale*wire_scale}
Cwb6    b6    vss   {0.15f*cap_scale*wire_scale}
Cwbf1   bf1   vss   {0.15f*cap_scale*wire_scale}
Cwbf2   bf2   vss   {0.15f*cap_scale*wire_scale}
Cwbf3   bf3   vss   {0.15f*cap_scale*wire_scale}
Cwq0    q0    vss   {0.15f*cap_scale*wire_scale}
Cwq1    q1    vss   {0.15f*cap_scale*wire_scale}
.ends demux2
