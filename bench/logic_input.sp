* ============================================================================
* logic_input.sp   input stage of the logic, the deserialiser load
* ============================================================================
.subckt logic_input in out vdd vss
Np     out  in   vdd  vdd  pmos_lvt  nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}  $ input inverter of a standard-cell flip-flop
Nn     out  in   vss  vss  nmos_lvt  nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}
Cwin   in   vss  {20*0.2f*cap_scale*wire_scale}  $ 20 um route into the logic
Cwout  out  vss  {0.5f*cap_scale}                $ the flip-flop's own node
.ends logic_input
