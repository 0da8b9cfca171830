* ============================================================================
* div2.sp   static divide-by-two with reset
* ============================================================================
.subckt div2 ck ckb rst q qb vdd vss

* ---- toggle input, cleared by reset
Nnx1    x     sb    vss   vss   nmos_lvt  nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}  $ NOR of the fed-back state and rst
Nnx2    x     rst   vss   vss   nmos_lvt  nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}  $ matches the other pull-down
Npx1    xs    rst   vdd   vdd   pmos_lvt  nfin=4 asej={jarea(4)} psej={jperim(4)} adej={jarea(4)} pdej={jinner}     $ series pair, doubled for a fair rising edge
Npx2    x     sb    xs    vdd   pmos_lvt  nfin=4 asej=0 psej=0 adej={jarea(4)} pdej={jperim(4)}                     $ series pair, doubled for a fair rising edge

* ---- master latch, open while ck is low
Nnm1    x     ckb   ma    vss   nmos_lvt  nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}  $ transfer gate, sized for 8 GHz at ss
Npm1    x     ck    ma    vdd   pmos_lvt  nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}  $ transfer gate, sized for 8 GHz at ss
Nnm2    mb    ma    vss   vss   nmos_lvt  nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}  $ forward inverter, drives the slave gate
Npm2    mb    ma    vdd   vdd   pmos_lvt  nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}  $ forward inverter, drives the slave gate

* Reset also clears the master through its keeper, so a divider whose clock
* stops high during reset still restarts from zero.
Nnm3    mf    mb    vss   vss   nmos_lvt  nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}  $ keeper NOR, minimum
Nnm4    mf    rst   vss   vss   nmos_lvt  nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}  $ keeper NOR, minimum
Npm3    ms    rst   vdd   vdd   pmos_lvt  nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jinner}     $ keeper NOR series pair
Npm4    mf    mb    ms    vdd   pmos_lvt  nfin=2 asej=0 psej=0 adej={jarea(2)} pdej={jperim(2)}                     $ keeper NOR series pair
Nnm5    mf    ck    ma    vss   nmos_lvt  nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}  $ keeper gate, minimum
Npm5    mf    ckb   ma    vdd   pmos_lvt  nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}  $ keeper gate, minimum

* ---- slave latch, open while ck is high
Nns1    mb    ck    sa    vss   nmos_lvt  nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}  $ transfer gate, sized for 8 GHz at ss
Nps1    mb    ckb   sa    vdd   pmos_lvt  nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}  $ transfer gate, sized for 8 GHz at ss
Nns2    sb    sa    vss   vss   nmos_lvt  nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}  $ forward NOR, holds q low under reset
Nns3    sb    rst   vss   vss   nmos_lvt  nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}  $ forward NOR, holds q low under reset
Nps2    ss    rst   vdd   vdd   pmos_lvt  nfin=4 asej={jarea(4)} psej={jperim(4)} adej={jarea(4)} pdej={jinner}     $ series pair, doubled for a fair rising edge
Nps3    sb    sa    ss    vdd   pmos_lvt  nfin=4 asej=0 psej=0 adej={jarea(4)} pdej={jperim(4)}                     $ series pair, doubled for a fair rising edge
Nns4    sf    sb    vss   vss   nmos_lvt  nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}  $ keeper inverter, minimum
Nps4    sf    sb    vdd   vdd   pmos_lvt  nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}  $ keeper inverter, minimum
Nns5    sf    ckb   sa    vss   nmos_lvt  nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}  $ keeper gate, minimum
Nps5    sf    ck    sa    vdd   pmos_lvt  nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}  $ keeper gate, minimum

* ---- output buffers
Nnq1    qn    sb    vss   vss   nmos_lvt  nfin=3 asej={jarea(3)} psej={jperim(3)} adej={jarea(3)} pdej={jperim(3)}  $ fanout of about 4 into the driver
Npq1    qn    sb    vdd   vdd   pmos_lvt  nfin=3 asej={jarea(3)} psej={jperim(3)} adej={jarea(3)} pdej={jperim(3)}  $ fanout of about 4 into the driver
Nnq2    q     qn    vss   vss   nmos_lvt  nfin=12 asej={jarea(12)} psej={jperim(12)} adej={jarea(12)} pdej={jperim(12)}  $ 30 um run, three deser4 and the next divider
Npq2    q     qn    vdd   vdd   pmos_lvt  nfin=14 asej={jarea(14)} psej={jperim(14)} adej={jarea(14)} pdej={jperim(14)}  $ p/n ratio for an even duty cycle
Nnb1    bn    sa    vss   vss   nmos_lvt  nfin=3 asej={jarea(3)} psej={jperim(3)} adej={jarea(3)} pdej={jperim(3)}  $ fanout of about 4 into the driver
Npb1    bn    sa    vdd   vdd   pmos_lvt  nfin=3 asej={jarea(3)} psej={jperim(3)} adej={jarea(3)} pdej={jperim(3)}  $ fanout of about 4 into the driver
Nnb2    qb    bn    vss   vss   nmos_lvt  nfin=12 asej={jarea(12)} psej={jperim(12)} adej={jarea(12)} pdej={jperim(12)}  $ same load as q
Npb2    qb    bn    vdd   vdd   pmos_lvt  nfin=14 asej={jarea(14)} psej={jperim(14)} adej={jarea(14)} pdej={jperim(14)}  $ p/n ratio for an even duty cycle

* ---- wire loads
Cwck    ck    vss   {0.15f*cap_scale*wire_scale}
Cwckb   ckb   vss   {0.15f*cap_scale*wire_scale}
Cwrst   rst   vss   {0.15f*cap_scale*wire_scale}
Cwx     x     vss   {0.15f*cap_scale*wire_scale}
Cwxs    xs    vss   {0.15f*cap_scale*wire_scale}
Cwma    ma    vss   {0.15f*cap_scale*wire_scale}
Cwmb    mb    vss   {0.15f*cap_scale*wire_scale}
Cwmf    mf    vss   {0.15f*cap_scale*wire_scale}
Cwms    ms    vss   {0.15f*cap_scale*wire_scale}
Cwsa    sa    vss   {0.15f*cap_scale*wire_scale}
Cwsb    sb    vss   {0.15f*cap_scale*wire_scale}
Cwss    ss    vss   {0.15f*cap_scale*wire_scale}
Cwsf    sf    vss   {0.15f*cap_scale*wire_scale}
Cwqn    qn    vss   {0.15f*cap_scale*wire_scale}
Cwbn    bn    vss   {0.15f*cap_scale*wire_scale}
Cwq     q     vss   {30*0.2f*cap_scale*wire_scale}      $ 30 um to the next divider and the clock users
Cwqb    qb    vss   {30*0.2f*cap_scale*wire_scale}      $ runs beside q
.ends div2
