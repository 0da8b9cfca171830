* ============================================================================
* slicer.sp   StrongARM slicer with auxiliary-pair threshold DAC
* ============================================================================
.subckt slicer inp inn clk c0 c1 c2 c3 c4 c5 c6 c7 c8 outp outn vdd vss os_in=0 os_aux=0

* ---- StrongARM core ---------------------------------------------------------
* The inp device takes -os_in/2 because a positive delvtrand lowers the kit's
* threshold, so a positive os_in raises the slicer threshold by os_in.
Ntail   tail  clk   vss   vss  nmos_slvt nfin=20 asej={jarea(20)} psej={jperim(20)} adej={jarea(20)} pdej={jperim(20)}                     $ clocked tail, 20 fins for the decision within 35 ps at ss with doubled wire loads
Ninp    xp    inp   tail  vss  nmos_slvt nfin=2   delvtrand={-os_in/2} asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}   $ input pair, slvt for overdrive at a 0.465 V common mode
Ninn    xn    inn   tail  vss  nmos_slvt nfin=2   delvtrand={os_in/2} asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}    $ matches Ninp
Nlatp   op    on    xp    vss  nmos_slvt nfin=5 asej={jarea(5)} psej={jperim(5)} adej={jarea(5)} pdej={jperim(5)}                          $ regenerating pair, slvt; 5 fins outgain the fixed wire and buffer load on op
Nlatn   on    op    xn    vss  nmos_slvt nfin=5 asej={jarea(5)} psej={jperim(5)} adej={jarea(5)} pdej={jperim(5)}                          $ matches Nlatp
Nplatp  op    on    vdd   vdd  pmos_slvt nfin=3 asej={jarea(3)} psej={jperim(3)} adej={jarea(3)} pdej={jperim(3)}                          $ 3 fins: with 2 the decisions within 1 mV of the threshold stay unresolved at 50 ps at ss
Nplatn  on    op    vdd   vdd  pmos_slvt nfin=3 asej={jarea(3)} psej={jperim(3)} adej={jarea(3)} pdej={jperim(3)}                          $ matches Nplatp

* ---- threshold pair -----------------------------------------------------------
* An exact copy of the input pair and its tail, driven by the DAC and crossed
* onto the x nodes. The two pairs compress alike, so the slicer flips where
* inp - inn equals van - vap at any level, not only near zero. This pair has
* its own offset, os_aux, which also raises the threshold when positive.
Ntaux   taux  clk   vss   vss  nmos_slvt nfin=20 asej={jarea(20)} psej={jperim(20)} adej={jarea(20)} pdej={jperim(20)}                     $ copy of Ntail
Nauxp   xp    vap   taux  vss  nmos_slvt nfin=2   delvtrand={-os_aux/2} asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}  $ copy of Ninp, so both pairs compress alike
Nauxn   xn    van   taux  vss  nmos_slvt nfin=2   delvtrand={os_aux/2} asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}   $ matches Nauxp

* precharge
* Both tails are parked at vdd as well, because a floating tail charged by its
* pair keeps the last input and makes the threshold depend on history.
Nprop   op    clk   vdd   vdd  pmos_lvt  nfin=3 asej={jarea(3)} psej={jperim(3)} adej={jarea(3)} pdej={jperim(3)}                          $ 3 fins bring the winning side back to within 1 mV of the supply, or the threshold remembers the last decision
Npron   on    clk   vdd   vdd  pmos_lvt  nfin=3 asej={jarea(3)} psej={jperim(3)} adej={jarea(3)} pdej={jperim(3)}                          $ matches Nprop
Nprxp   xp    clk   vdd   vdd  pmos_lvt  nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}                          $ 2 fins restore the x nodes, which carry the 5-fin regenerating pair
Nprxn   xn    clk   vdd   vdd  pmos_lvt  nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}                          $ matches Nprxp
Nprtl   tail  clk   vdd   vdd  pmos_lvt  nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}                          $ 2 fins restore the 20-fin tail within the precharge half
Nprta   taux  clk   vdd   vdd  pmos_lvt  nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}                          $ matches Nprtl

* ---- output buffers ---------------------------------------------------------
* Two inverters keep the latch's state-dependent input capacitance off the
* regenerating nodes, so both sides start every evaluation equally loaded.
Nb1pp   opb   op    vdd   vdd  pmos_slvt nfin=3 asej={jarea(3)} psej={jperim(3)} adej={jarea(3)} pdej={jperim(3)}                          $ skewed high, the core output falls first; 3 fins drive the 7-fin second stage
Nb1np   opb   op    vss   vss  nmos_lvt  nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}                          $ 2 fins clear opb within the precharge half, or its rest level kicks op
Nb2pp   outp  opb   vdd   vdd  pmos_lvt  nfin=3 asej={jarea(3)} psej={jperim(3)} adej={jarea(3)} pdej={jperim(3)}                          $ precharge edge of the latch input
Nb2np   outp  opb   vss   vss  nmos_slvt nfin=7 asej={jarea(7)} psej={jperim(7)} adej={jarea(7)} pdej={jperim(7)}                          $ falling edge sets the latch; 7 fins drive its 6-fin slvt gates and the route
Nb1pn   onb   on    vdd   vdd  pmos_slvt nfin=3 asej={jarea(3)} psej={jperim(3)} adej={jarea(3)} pdej={jperim(3)}                          $ matches the outp buffer
Nb1nn   onb   on    vss   vss  nmos_lvt  nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}                          $ matches the outp buffer
Nb2pn   outn  onb   vdd   vdd  pmos_lvt  nfin=3 asej={jarea(3)} psej={jperim(3)} adej={jarea(3)} pdej={jperim(3)}                          $ matches the outp buffer
Nb2nn   outn  onb   vss   vss  nmos_slvt nfin=7 asej={jarea(7)} psej={jperim(7)} adej={jarea(7)} pdej={jperim(7)}                          $ matches the outp buffer

* ---- bit drivers ------------------------------------------------------------
* Each bit drives one leg of each ladder, cd<k> with the bit and cb<k> with its
* complement. The legs carry a few uA, so the drivers only need a low on
* resistance, about 0.6 kohm, with the pmos a little wider to match the nmos.
Npcb0   cb0   c0    vdd   vdd  pmos_slvt nfin=11 asej={jarea(11)} psej={jperim(11)} adej={jarea(11)} pdej={jperim(11)}                     $ 11 fins match the on resistance of the 8-fin nmos
Nncb0   cb0   c0    vss   vss  nmos_slvt nfin=8 asej={jarea(8)} psej={jperim(8)} adej={jarea(8)} pdej={jperim(8)}                          $ about 0.6 kohm at tt, 0.6% of a leg
Npcd0   cd0   cb0   vdd   vdd  pmos_slvt nfin=11 asej={jarea(11)} psej={jperim(11)} adej={jarea(11)} pdej={jperim(11)}                     $ as Npcb0
Nncd0   cd0   cb0   vss   vss  nmos_slvt nfin=8 asej={jarea(8)} psej={jperim(8)} adej={jarea(8)} pdej={jperim(8)}                          $ as Nncb0
Npcb1   cb1   c1    vdd   vdd  pmos_slvt nfin=11 asej={jarea(11)} psej={jperim(11)} adej={jarea(11)} pdej={jperim(11)}                     $ as Npcb0
Nncb1   cb1   c1    vss   vss  nmos_slvt nfin=8 asej={jarea(8)} psej={jperim(8)} adej={jarea(8)} pdej={jperim(8)}                          $ as Nncb0
Npcd1   cd1   cb1   vdd   vdd  pmos_slvt nfin=11 asej={jarea(11)} psej={jperim(11)} adej={jarea(11)} pdej={jperim(11)}                     $ as Npcb0
Nncd1   cd1   cb1   vss   vss  nmos_slvt nfin=8 asej={jarea(8)} psej={jperim(8)} adej={jarea(8)} pdej={jperim(8)}                          $ as Nncb0
Npcb2   cb2   c2    vdd   vdd  pmos_slvt nfin=11 asej={jarea(11)} psej={jperim(11)} adej={jarea(11)} pdej={jperim(11)}                     $ as Npcb0
Nncb2   cb2   c2    vss   vss  nmos_slvt nfin=8 asej={jarea(8)} psej={jperim(8)} adej={jarea(8)} pdej={jperim(8)}                          $ as Nncb0
Npcd2   cd2   cb2   vdd   vdd  pmos_slvt nfin=11 asej={jarea(11)} psej={jperim(11)} adej={jarea(11)} pdej={jperim(11)}                     $ as Npcb0
Nncd2   cd2   cb2   vss   vss  nmos_slvt nfin=8 asej={jarea(8)} psej={jperim(8)} adej={jarea(8)} pdej={jperim(8)}                          $ as Nncb0
Npcb3   cb3   c3    vdd   vdd  pmos_slvt nfin=11 asej={jarea(11)} psej={jperim(11)} adej={jarea(11)} pdej={jperim(11)}                     $ as Npcb0
Nncb3   cb3   c3    vss   vss  nmos_slvt nfin=8 asej={jarea(8)} psej={jperim(8)} adej={jarea(8)} pdej={jperim(8)}                          $ as Nncb0
Npcd3   cd3   cb3   vdd   vdd  pmos_slvt nfin=11 asej={jarea(11)} psej={jperim(11)} adej={jarea(11)} pdej={jperim(11)}                     $ as Npcb0
Nncd3   cd3   cb3   vss   vss  nmos_slvt nfin=8 asej={jarea(8)} psej={jperim(8)} adej={jarea(8)} pdej={jperim(8)}                          $ as Nncb0
Npcb4   cb4   c4    vdd   vdd  pmos_slvt nfin=11 asej={jarea(11)} psej={jperim(11)} adej={jarea(11)} pdej={jperim(11)}                     $ as Npcb0
Nncb4   cb4   c4    vss   vss  nmos_slvt nfin=8 asej={jarea(8)} psej={jperim(8)} adej={jarea(8)} pdej={jperim(8)}                          $ as Nncb0
Npcd4   cd4   cb4   vdd   vdd  pmos_slvt nfin=11 asej={jarea(11)} psej={jperim(11)} adej={jarea(11)} pdej={jperim(11)}                     $ as Npcb0
Nncd4   cd4   cb4   vss   vss  nmos_slvt nfin=8 asej={jarea(8)} psej={jperim(8)} adej={jarea(8)} pdej={jperim(8)}                          $ as Nncb0
Npcb5   cb5   c5    vdd   vdd  pmos_slvt nfin=11 asej={jarea(11)} psej={jperim(11)} adej={jarea(11)} pdej={jperim(11)}                     $ as Npcb0
Nncb5   cb5   c5    vss   vss  nmos_slvt nfin=8 asej={jarea(8)} psej={jperim(8)} adej={jarea(8)} pdej={jperim(8)}                          $ as Nncb0
Npcd5   cd5   cb5   vdd   vdd  pmos_slvt nfin=11 asej={jarea(11)} psej={jperim(11)} adej={jarea(11)} pdej={jperim(11)}                     $ as Npcb0
Nncd5   cd5   cb5   vss   vss  nmos_slvt nfin=8 asej={jarea(8)} psej={jperim(8)} adej={jarea(8)} pdej={jperim(8)}                          $ as Nncb0
Npcb6   cb6   c6    vdd   vdd  pmos_slvt nfin=11 asej={jarea(11)} psej={jperim(11)} adej={jarea(11)} pdej={jperim(11)}                     $ as Npcb0
Nncb6   cb6   c6    vss   vss  nmos_slvt nfin=8 asej={jarea(8)} psej={jperim(8)} adej={jarea(8)} pdej={jperim(8)}                          $ as Nncb0
Npcd6   cd6   cb6   vdd   vdd  pmos_slvt nfin=11 asej={jarea(11)} psej={jperim(11)} adej={jarea(11)} pdej={jperim(11)}                     $ as Npcb0
Nncd6   cd6   cb6   vss   vss  nmos_slvt nfin=8 asej={jarea(8)} psej={jperim(8)} adej={jarea(8)} pdej={jperim(8)}                          $ as Nncb0
Npcb7   cb7   c7    vdd   vdd  pmos_slvt nfin=11 asej={jarea(11)} psej={jperim(11)} adej={jarea(11)} pdej={jperim(11)}                     $ as Npcb0
Nncb7   cb7   c7    vss   vss  nmos_slvt nfin=8 asej={jarea(8)} psej={jperim(8)} adej={jarea(8)} pdej={jperim(8)}                          $ as Nncb0
Npcd7   cd7   cb7   vdd   vdd  pmos_slvt nfin=11 asej={jarea(11)} psej={jperim(11)} adej={jarea(11)} pdej={jperim(11)}                     $ as Npcb0
Nncd7   cd7   cb7   vss   vss  nmos_slvt nfin=8 asej={jarea(8)} psej={jperim(8)} adej={jarea(8)} pdej={jperim(8)}                          $ as Nncb0
Npcb8   cb8   c8    vdd   vdd  pmos_slvt nfin=11 asej={jarea(11)} psej={jperim(11)} adej={jarea(11)} pdej={jperim(11)}                     $ as Npcb0
Nncb8   cb8   c8    vss   vss  nmos_slvt nfin=8 asej={jarea(8)} psej={jperim(8)} adej={jarea(8)} pdej={jperim(8)}                          $ as Nncb0
Npcd8   cd8   cb8   vdd   vdd  pmos_slvt nfin=11 asej={jarea(11)} psej={jperim(11)} adej={jarea(11)} pdej={jperim(11)}                     $ as Npcb0
Nncd8   cd8   cb8   vss   vss  nmos_slvt nfin=8 asej={jarea(8)} psej={jperim(8)} adej={jarea(8)} pdej={jperim(8)}                          $ as Nncb0

* ---- R-2R ladders -------------------------------------------------------------
* The van ladder takes the offset-binary word (c0..c7 and the inverted sign bit)
* and the vap ladder its complement, so van + vap stays at 1.4 vdd and
* van - vap = 0.6 vdd (2 x code + 1) / 512. Each ladder gives vdd D / 512 behind
* 50 kohm, and the pull-up of 75 kohm maps that onto 0.4 to 1.0 vdd, which puts
* both gates at the 0.70 vdd common mode of the cml_gain outputs at every corner.
* The series arms carry half a driver's on resistance extra, and the end leg an
* always-on nmos, so every leg matches the switched ones and the weights stay binary.

* van ladder
Rnleg0  ln0   cd0   {100k*res_scale}                                  $ 2R, the ladder draws about 10 uA
Rnarm0  ln0   ln1   {50.33k*res_scale}                                $ R plus half a driver
Rnleg1  ln1   cd1   {100k*res_scale}
Rnarm1  ln1   ln2   {50.33k*res_scale}
Rnleg2  ln2   cd2   {100k*res_scale}
Rnarm2  ln2   ln3   {50.33k*res_scale}
Rnleg3  ln3   cd3   {100k*res_scale}
Rnarm3  ln3   ln4   {50.33k*res_scale}
Rnleg4  ln4   cd4   {100k*res_scale}
Rnarm4  ln4   ln5   {50.33k*res_scale}
Rnleg5  ln5   cd5   {100k*res_scale}
Rnarm5  ln5   ln6   {50.33k*res_scale}
Rnleg6  ln6   cd6   {100k*res_scale}
Rnarm6  ln6   ln7   {50.33k*res_scale}
Rnleg7  ln7   cd7   {100k*res_scale}
Rnarm7  ln7   van   {50.33k*res_scale}
Rnleg8  van   cb8   {100k*res_scale}
Rnend   ln0   tn    {100k*res_scale}
Nnend   tn    vdd   vss   vss  nmos_slvt nfin=8 asej={jarea(8)} psej={jperim(8)} adej={jarea(8)} pdej={jperim(8)}                          $ always on, stands in for a driver's pull-down
Rnup    van   vdd   {75k*res_scale}                                   $ 1.5R lifts the range to 0.4..1.0 vdd

* vap ladder
Rpleg0  lp0   cb0   {100k*res_scale}
Rparm0  lp0   lp1   {50.33k*res_scale}
Rpleg1  lp1   cb1   {100k*res_scale}
Rparm1  lp1   lp2   {50.33k*res_scale}
Rpleg2  lp2   cb2   {100k*res_scale}
Rparm2  lp2   lp3   {50.33k*res_scale}
Rpleg3  lp3   cb3   {100k*res_scale}
Rparm3  lp3   lp4   {50.33k*res_scale}
Rpleg4  lp4   cb4   {100k*res_scale}
Rparm4  lp4   lp5   {50.33k*res_scale}
Rpleg5  lp5   cb5   {100k*res_scale}
Rparm5  lp5   lp6   {50.33k*res_scale}
Rpleg6  lp6   cb6   {100k*res_scale}
Rparm6  lp6   lp7   {50.33k*res_scale}
Rpleg7  lp7   cb7   {100k*res_scale}
Rparm7  lp7   vap   {50.33k*res_scale}
Rpleg8  vap   cd8   {100k*res_scale}
Rpend   lp0   tp    {100k*res_scale}
Npend   tp    vdd   vss   vss  nmos_slvt nfin=8 asej={jarea(8)} psej={jperim(8)} adej={jarea(8)} pdej={jperim(8)}                          $ always on, stands in for a driver's pull-down
Rpup    vap   vdd   {75k*res_scale}

* The threshold gates are static, but the x nodes swing the full supply every
* cycle through the gate-drain capacitance of Nauxp and Nauxn. These hold the
* gates, and with the ladder's 30 kohm they set a DAC settling constant of 3 ns.
Cvap    vap   vss  {100f*cap_scale}
Cvan    van   vss  {100f*cap_scale}

* ---- wire loads -------------------------------------------------------------
Cwinp    inp   vss  {0.15f*cap_scale*wire_scale}
Cwinn    inn   vss  {0.15f*cap_scale*wire_scale}
Cwclk    clk   vss  {0.15f*cap_scale*wire_scale}
Cwoutp   outp  vss  {0.15f*cap_scale*wire_scale}
Cwoutn   outn  vss  {0.15f*cap_scale*wire_scale}
Cwop     op    vss  {0.15f*cap_scale*wire_scale}
Cwon     on    vss  {0.15f*cap_scale*wire_scale}
Cwopb    opb   vss  {0.15f*cap_scale*wire_scale}
Cwonb    onb   vss  {0.15f*cap_scale*wire_scale}
Cwxp     xp    vss  {0.15f*cap_scale*wire_scale}
Cwxn     xn    vss  {0.15f*cap_scale*wire_scale}
Cwtail   tail  vss  {0.15f*cap_scale*wire_scale}
Cwtaux   taux  vss  {0.15f*cap_scale*wire_scale}
Cwvap    vap   vss  {0.15f*cap_scale*wire_scale}
Cwvan    van   vss  {0.15f*cap_scale*wire_scale}
Cwc0     c0    vss  {0.15f*cap_scale*wire_scale}
Cwc1     c1    vss  {0.15f*cap_scale*wire_scale}
Cwc2     c2    vss  {0.15f*cap_scale*wire_scale}
Cwc3     c3    vss  {0.15f*cap_scale*wire_scale}
Cwc4     c4    vss  {0.15f*cap_scale*wire_scale}
Cwc5     c5    vss  {0.15f*cap_scale*wire_scale}
Cwc6     c6    vss  {0.15f*cap_scale*wire_scale}
Cwc7     c7    vss  {0.15f*cap_scale*wire_scale}
Cwc8     c8    vss  {0.15f*cap_scale*wire_scale}
Cwcb0    cb0   vss  {0.15f*cap_scale*wire_scale}
Cwcb1    cb1   vss  {0.15f*cap_scale*wire_scale}
Cwcb2    cb2   vss  {0.15f*cap_scale*wire_scale}
Cwcb3    cb3   vss  {0.15f*cap_scale*wire_scale}
Cwcb4    cb4   vss  {0.15f*cap_scale*wire_scale}
Cwcb5    cb5   vss  {0.15f*cap_scale*wire_scale}
Cwcb6    cb6   vss  {0.15f*cap_scale*wire_scale}
Cwcb7    cb7   vss  {0.15f*cap_scale*wire_scale}
Cwcb8    cb8   vss  {0.15f*cap_scale*wire_scale}
Cwcd0    cd0   vss  {0.15f*cap_scale*wire_scale}
Cwcd1    cd1   vss  {0.15f*cap_scale*wire_scale}
Cwcd2    cd2   vss  {0.15f*cap_scale*wire_scale}
Cwcd3    cd3   vss  {0.15f*cap_scale*wire_scale}
Cwcd4    cd4   vss  {0.15f*cap_scale*wire_scale}
Cwcd5    cd5   vss  {0.15f*cap_scale*wire_scale}
Cwcd6    cd6   vss  {0.15f*cap_scale*wire_scale}
Cwcd7    cd7   vss  {0.15f*cap_scale*wire_scale}
Cwcd8    cd8   vss  {0.15f*cap_scale*wire_scale}
Cwln0    ln0   vss  {0.15f*cap_scale*wire_scale}
Cwln1    ln1   vss  {0.15f*cap_scale*wire_scale}
Cwln2    ln2   vss  {0.15f*cap_scale*wire_scale}
Cwln3    ln3   vss  {0.15f*cap_scale*wire_scale}
Cwln4    ln4   vss  {0.15f*cap_scale*wire_scale}
Cwln5    ln5   vss  {0.15f*cap_scale*wire_scale}
Cwln6    ln6   vss  {0.15f*cap_scale*wire_scale}
Cwln7    ln7   vss  {0.15f*cap_scale*wire_scale}
Cwlp0    lp0   vss  {0.15f*cap_scale*wire_scale}
Cwlp1    lp1   vss  {0.15f*cap_scale*wire_scale}
Cwlp2    lp2   vss  {0.15f*cap_scale*wire_scale}
Cwlp3    lp3   vss  {0.15f*cap_scale*wire_scale}
Cwlp4    lp4   vss  {0.15f*cap_scale*wire_scale}
Cwlp5    lp5   vss  {0.15f*cap_scale*wire_scale}
Cwlp6    lp6   vss  {0.15f*cap_scale*wire_scale}
Cwlp7    lp7   vss  {0.15f*cap_scale*wire_scale}
Cwtn     tn    vss  {0.15f*cap_scale*wire_scale}
Cwtp     tp    vss  {0.15f*cap_scale*wire_scale}
.ends slicer
