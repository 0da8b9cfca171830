* ============================================================================
* clk_buf.sp   tapered inverter chain for one 8 GHz clock phase
* ============================================================================
.subckt clk_buf in out vdd vss

* ---- first stage
Nn1     mid   in    vss   vss   nmos_lvt  nfin=3 asej={jarea(3)} psej={jperim(3)} adej={jarea(3)} pdej={jperim(3)}       $ small input, 0.4 fF behind the 50 ohm source
Np1     mid   in    vdd   vdd   pmos_lvt  nfin=4 asej={jarea(4)} psej={jperim(4)} adej={jarea(4)} pdej={jperim(4)}       $ p/n ratio sets equal rise and fall delay

* ---- output stage
Nn2     out   mid   vss   vss   nmos_lvt  nfin=16 asej={jarea(16)} psej={jperim(16)} adej={jarea(16)} pdej={jperim(16)}  $ fanout of about 5 from the first stage
Np2     out   mid   vdd   vdd   pmos_lvt  nfin=20 asej={jarea(20)} psej={jperim(20)} adej={jarea(20)} pdej={jperim(20)}  $ drives four slicers, the dividers and the spine

* ---- wire loads
Cwmid   mid   vss   {0.15f*cap_scale*wire_scale}
Cwin    in    vss   {0.15f*cap_scale*wire_scale}
Cwout   out   vss   {40*0.2f*cap_scale*wire_scale}      $ 40 um clock spine
.ends clk_buf
