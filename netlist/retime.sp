* ============================================================================
* retime.sp   flip-flop retiming a decision on the slicer clock
* ============================================================================
.subckt retime d ck q vdd vss

* ---- local clock complement
Nnc     ckb   ck    vss   vss   nmos_lvt  nfin=3 asej={jarea(3)} psej={jperim(3)} adej={jarea(3)} pdej={jperim(3)}  $ closes the master soon after ck, for hold
Npc     ckb   ck    vdd   vdd   pmos_lvt  nfin=3 asej={jarea(3)} psej={jperim(3)} adej={jarea(3)} pdej={jperim(3)}  $ closes the master soon after ck, for hold

* ---- master latch, open while ck is low
Nnm1    d     ckb   ma    vss   nmos_lvt  nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}  $ sampling gate, settles within the decoder's slack
Npm1    d     ck    ma    vdd   pmos_lvt  nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}  $ sampling gate, settles within the decoder's slack
Nnm2    mb    ma    vss   vss   nmos_lvt  nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}  $ forward inverter, drives the slave gate
Npm2    mb    ma    vdd   vdd   pmos_lvt  nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}  $ forward inverter, drives the slave gate
Nnm3    mf    mb    vss   vss   nmos_lvt  nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}  $ keeper inverter, minimum
Npm3    mf    mb    vdd   vdd   pmos_lvt  nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}  $ keeper inverter, minimum
Nnm4    mf    ck    ma    vss   nmos_lvt  nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}  $ keeper gate, minimum
Npm4    mf    ckb   ma    vdd   pmos_lvt  nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}  $ keeper gate, minimum

* ---- slave latch, open while ck is high
Nns1    mb    ck    sa    vss   nmos_lvt  nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}  $ transfer gate on the clock-to-output path
Nps1    mb    ckb   sa    vdd   pmos_lvt  nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}  $ transfer gate on the clock-to-output path
Nns2    sb    sa    vss   vss   nmos_lvt  nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}  $ keeper loop only, minimum
Nps2    sb    sa    vdd   vdd   pmos_lvt  nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}  $ keeper loop only, minimum
Nns3    sf    sb    vss   vss   nmos_lvt  nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}  $ keeper inverter, minimum
Nps3    sf    sb    vdd   vdd   pmos_lvt  nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}  $ keeper inverter, minimum
Nns4    sf    ckb   sa    vss   nmos_lvt  nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}  $ keeper gate, minimum
Nps4    sf    ck    sa    vdd   pmos_lvt  nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}  $ keeper gate, minimum

* ---- output driver
Nno     q     sa    vss   vss   nmos_lvt  nfin=3 asej={jarea(3)} psej={jperim(3)} adej={jarea(3)} pdej={jperim(3)}  $ 10 um and the first demux2 input
Npo     q     sa    vdd   vdd   pmos_lvt  nfin=3 asej={jarea(3)} psej={jperim(3)} adej={jarea(3)} pdej={jperim(3)}  $ 10 um and the first demux2 input

* ---- wire loads
Cwd     d     vss   {0.15f*cap_scale*wire_scale}
Cwck    ck    vss   {0.15f*cap_scale*wire_scale}
Cwckb   ckb   vss   {0.15f*cap_scale*wire_scale}
Cwma    ma    vss   {0.15f*cap_scale*wire_scale}
Cwmb    mb    vss   {0.15f*cap_scale*wire_scale}
Cwmf    mf    vss   {0.15f*cap_scale*wire_scale}
Cwsa    sa    vss   {0.15f*cap_scale*wire_scale}
Cwsb    sb    vss   {0.15f*cap_scale*wire_scale}
Cwsf    sf    vss   {0.15f*cap_scale*wire_scale}
Cwq     q     vss   {0.15f*cap_scale*wire_scale}
.ends retime
