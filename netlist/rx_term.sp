* ============================================================================
* rx_term.sp   50 ohm input termination with pad load
* ============================================================================
.subckt rx_term padp padn inp inn vdd vss

* pad and ESD load
Cpadp   padp  vss  {200f*cap_scale}                    $ pad, bump and ESD clamp per side
Cpadn   padn  vss  {200f*cap_scale}

* termination
Rtp     padp  tap  {50*res_scale}                      $ matched to the 50 ohm single-ended line
Rtn     padn  tap  {50*res_scale}

* centre tap
Rtop    vdd   tap  {875*res_scale}                     $ 0.45 V tap at 0.2 mW, 2.45 kohm total
Rbot    tap   vss  {1575*res_scale}
Ctap    tap   vss  {4p*cap_scale}                      $ holds the tap against common-mode kick

* route to the ctle
Rrtp    padp  inp  {5*res_scale}                       $ secondary ESD route, keeps pad node distinct
Rrtn    padn  inn  {5*res_scale}

* wire loads
Cwpadp  padp  vss  {20*0.2f*cap_scale*wire_scale}      $ 20 um from bump to the termination
Cwpadn  padn  vss  {20*0.2f*cap_scale*wire_scale}
Cwinp   inp   vss  {0.15f*cap_scale*wire_scale}
Cwinn   inn   vss  {0.15f*cap_scale*wire_scale}
Cwtap   tap   vss  {0.15f*cap_scale*wire_scale}
.ends rx_term
