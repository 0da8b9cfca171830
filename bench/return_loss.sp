* elbrx differential return loss at the pins, 100 MHz to 8 GHz
* ============================================================================
* return_loss.sp   differential return loss at the pins
* ============================================================================

* ---- supply and bias --------------------------------------------------------
Vdd     vdd   0     {vdd}
Iref    vdd   iref  20u
Xbias   iref  ictle icml isq vdd 0 bias

* ---- differential port, 100 ohm -------------------------------------------
Vsp     srcp  0     dc 0 ac 0.5
Vsn     srcn  0     dc 0 ac 0.5 180
Rsp     srcp  bp    50
Rsn     srcn  bn    50
Cbp     bp    padp  100n
Cbn     bn    padn  100n

* ---- receiver front end, lane settings -------------------------------------
Xterm   padp  padn  inp   inn   vdd 0 rx_term
Xctle   inp   inn   ctp   ctn   vdd vdd 0 ictle vdd 0 ctle
Xctle2  ctp   ctn   c2p   c2n   0 0 ictle vdd 0 ctle2
Xgain   c2p   c2n   slp   sln   0 0 0 0 0 0 0 0 icml vdd 0 cml_gain
Xsq     padp  padn  0 0 0 0 0 0 0 0 0 0 0 sqout isq vdd 0 squelch

* ---- wires between the blocks, as in rx_lane --------------------------------
Cwctp   ctp   0     {10*0.2f*cap_scale*wire_scale}    $ 10 um, ctle to ctle2
Cwctn   ctn   0     {10*0.2f*cap_scale*wire_scale}
Cwc2p   c2p   0     {10*0.2f*cap_scale*wire_scale}    $ 10 um, ctle2 to gain stage
Cwc2n   c2n   0     {10*0.2f*cap_scale*wire_scale}

* ---- slicer load, clocks held low ------------------------------------------
Xs0     slp   sln   0 0 0 0 0 0 0 0 0 0 q0 r0 vdd 0 slicer
Xs1     slp   sln   0 0 0 0 0 0 0 0 0 0 q1 r1 vdd 0 slicer
Xs2     slp   sln   0 0 0 0 0 0 0 0 0 0 q2 r2 vdd 0 slicer
Xs3     slp   sln   0 0 0 0 0 0 0 0 0 0 q3 r3 vdd 0 slicer
Xs4     slp   sln   0 0 0 0 0 0 0 0 0 0 q4 r4 vdd 0 slicer
Xs5     slp   sln   0 0 0 0 0 0 0 0 0 0 q5 r5 vdd 0 slicer
Xs6     slp   sln   0 0 0 0 0 0 0 0 0 0 q6 r6 vdd 0 slicer
Xs7     slp   sln   0 0 0 0 0 0 0 0 0 0 q7 r7 vdd 0 slicer

* ---- analysis -------------------------------------------------------------
* S11dd follows from the pin voltage against the open-circuit port voltage.
.control
set num_threads=1
ac dec 40 100meg 8g
let s11dd = 2*(v(padp)-v(padn))/(v(srcp)-v(srcn)) - 1
let rl = -db(s11dd)
let rl_worst_db = vecmin(rl)
print rl_worst_db
.endc
.end
