* ============================================================================
* clock_loads.sp   gate loads on the clocks of the blocks that a bench leaves out
* ============================================================================
* Slicer clock pin: the two tails and six precharge gates of one slicer.
.subckt slicer_clock_load clk vdd vss
Nt      vss   clk   vss   vss   nmos_slvt nfin=40 asej={jarea(40)} psej={jperim(40)} adej={jarea(40)} pdej={jperim(40)}  $ the two 20-fin tails
Np1     vdd   clk   vdd   vdd   pmos_lvt  nfin=6 asej={jarea(6)} psej={jperim(6)} adej={jarea(6)} pdej={jperim(6)}       $ output precharge, 3 + 3 fins
Np2     vdd   clk   vdd   vdd   pmos_lvt  nfin=4 asej={jarea(4)} psej={jperim(4)} adej={jarea(4)} pdej={jperim(4)}       $ x node precharge, 2 + 2 fins
Np3     vdd   clk   vdd   vdd   pmos_lvt  nfin=4 asej={jarea(4)} psej={jperim(4)} adej={jarea(4)} pdej={jperim(4)}       $ tail precharge, 2 + 2 fins
.ends slicer_clock_load

* Clock pins of one deser4 as gate loads (fin counts of the demux2 transfer
* and keeper gates).
.subckt deser_clock_load ck4 ck4b ck2 ck2b vdd vss
Nn4     vss   ck4   vss   vss   nmos_lvt  nfin=8 asej={jarea(8)} psej={jperim(8)} adej={jarea(8)} pdej={jperim(8)}       $ one demux2 on ck4
Np4     vdd   ck4   vdd   vdd   pmos_lvt  nfin=6 asej={jarea(6)} psej={jperim(6)} adej={jarea(6)} pdej={jperim(6)}       $ one demux2 on ck4
Nn4b    vss   ck4b  vss   vss   nmos_lvt  nfin=6 asej={jarea(6)} psej={jperim(6)} adej={jarea(6)} pdej={jperim(6)}       $ one demux2 on ck4b
Np4b    vdd   ck4b  vdd   vdd   pmos_lvt  nfin=8 asej={jarea(8)} psej={jperim(8)} adej={jarea(8)} pdej={jperim(8)}       $ one demux2 on ck4b
Nn2     vss   ck2   vss   vss   nmos_lvt  nfin=16 asej={jarea(16)} psej={jperim(16)} adej={jarea(16)} pdej={jperim(16)}  $ two demux2 on ck2
Np2     vdd   ck2   vdd   vdd   pmos_lvt  nfin=12 asej={jarea(12)} psej={jperim(12)} adej={jarea(12)} pdej={jperim(12)}  $ two demux2 on ck2
Nn2b    vss   ck2b  vss   vss   nmos_lvt  nfin=12 asej={jarea(12)} psej={jperim(12)} adej={jarea(12)} pdej={jperim(12)}  $ two demux2 on ck2b
Np2b    vdd   ck2b  vdd   vdd   pmos_lvt  nfin=16 asej={jarea(16)} psej={jperim(16)} adej={jarea(16)} pdej={jperim(16)}  $ two demux2 on ck2b
.ends deser_clock_load

* CK2G users: the squelch chopper and the logic's clock pin.
.subckt ck2g_load clk vdd vss
Nn      vss   clk   vss   vss   nmos_lvt  nfin=4 asej={jarea(4)} psej={jperim(4)} adej={jarea(4)} pdej={jperim(4)}       $ chopper inverter and logic clock pin
Np      vdd   clk   vdd   vdd   pmos_lvt  nfin=10 asej={jarea(10)} psej={jperim(10)} adej={jarea(10)} pdej={jperim(10)}  $ chopper switches, inverter and logic clock pin
Cw      clk   vss   {100*0.2f*cap_scale*wire_scale}   $ 100 um to the squelch and the logic
.ends ck2g_load

* Word clock users: squelch comparator clock and a logic input.
.subckt word_clock_load clk vdd vss
Nn      vss   clk   vss   vss   nmos_lvt  nfin=4 asej={jarea(4)} psej={jperim(4)} adej={jarea(4)} pdej={jperim(4)}       $ comparator tail and logic input
Np      vdd   clk   vdd   vdd   pmos_lvt  nfin=4 asej={jarea(4)} psej={jperim(4)} adej={jarea(4)} pdej={jperim(4)}       $ comparator precharge and logic input
Cw      clk   vss   {100*0.2f*cap_scale*wire_scale}   $ 100 um to the squelch and the logic
.ends word_clock_load
