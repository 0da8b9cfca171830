* ============================================================================
* clock_startup.sp   divider start-up after chip reset release
* ============================================================================
.include "$PDK_ROOT/asap7/models/ngspice/7nm_TT.pm"
.include "../netlist/clk_buf.sp"
.include "../netlist/div2.sp"
.include "../netlist/rst_sync.sp"
.include "../netlist/demux2.sp"
.include "../netlist/retime.sp"
.include "../netlist/rx_clocks.sp"
.include "clock_loads.sp"

* ---- supplies
* The clocks have their own supply, so clock_power_mw holds the buffers,
* dividers and reset retiming with the charge they put into their loads.
Vclk    vclk   0    {vdd}
Vdd     vdd    0    {vdd}

* ---- bench clocks and reset
Vck0    sck0   0    pulse(0 {vdd} 0     28.3p 28.3p 34.2p 125p)
Vck180  sck180 0    pulse(0 {vdd} 62.5p 28.3p 28.3p 34.2p 125p)
Rck0    sck0   ck0    50
Rck180  sck180 ck180  50
Vrst    srst   0    pwl(0 0 0.575n 0 0.625n {vdd})
Rrst    srst   rst_n  50

* ---- device under test
Xclocks ck0 ck180 rst_n ck8_0 ck8_180 ck4_0 ck4b_0 ck2_0 ck2b_0
+ ck4_180 ck4b_180 ck2_180 ck2b_180 ckw vclk 0 rx_clocks

* ---- clock loads
Xs0a    ck8_0    vdd 0  slicer_clock_load
Xs0b    ck8_0    vdd 0  slicer_clock_load
Xs0c    ck8_0    vdd 0  slicer_clock_load
Xs0d    ck8_0    vdd 0  slicer_clock_load
Xs1a    ck8_180  vdd 0  slicer_clock_load
Xs1b    ck8_180  vdd 0  slicer_clock_load
Xs1c    ck8_180  vdd 0  slicer_clock_load
Xs1d    ck8_180  vdd 0  slicer_clock_load
Xr0a    0  ck8_0    r0a  vdd 0  retime
Xr0b    0  ck8_0    r0b  vdd 0  retime
Xr0c    0  ck8_0    r0c  vdd 0  retime
Xr1a    0  ck8_180  r1a  vdd 0  retime
Xr1b    0  ck8_180  r1b  vdd 0  retime
Xr1c    0  ck8_180  r1c  vdd 0  retime
Xd0a    ck4_0    ck4b_0    ck2_0    ck2b_0    vdd 0  deser_clock_load
Xd0b    ck4_0    ck4b_0    ck2_0    ck2b_0    vdd 0  deser_clock_load
Xd0c    ck4_0    ck4b_0    ck2_0    ck2b_0    vdd 0  deser_clock_load
Xd1a    ck4_180  ck4b_180  ck2_180  ck2b_180  vdd 0  deser_clock_load
Xd1b    ck4_180  ck4b_180  ck2_180  ck2b_180  vdd 0  deser_clock_load
Xd1c    ck4_180  ck4b_180  ck2_180  ck2b_180  vdd 0  deser_clock_load
Xw      ckw      vdd 0  word_clock_load

.control
set num_threads=1
* The operating point of the dividers needs source stepping, which took
* longer than the transient, so the run starts from zero with the reset
* held, and only the nodes that are read are kept.
save v(vclk) vclk#branch v(rst_n) v(ckw) v(ck4_0) v(ck4_180) v(ck2_0) v(ck2_180)
tran 1p 3.7n uic

* ---- edges after release
meas tran supply  find v(vclk) at=10p
let half = supply/2
meas tran trelease when v(rst_n)=$&half rise=1
meas tran tckw     when v(ckw)=$&half rise=1 td=$&trelease
meas tran tck4p0   when v(ck4_0)=$&half rise=1 td=$&trelease
meas tran tck4p180 when v(ck4_180)=$&half rise=1 td=$&trelease
meas tran tck2p0   when v(ck2_0)=$&half rise=1 td=$&trelease
meas tran tck2p180 when v(ck2_180)=$&half rise=1 td=$&trelease

* ---- power over one word clock period after start-up
let power = -v(vclk)*i(vclk)
meas tran pclk avg power from=1.65n to=3.65n

let ckw_first_edge_ns = (tckw - trelease)*1e9
let ck4_skew_ps       = (tck4p180 - tck4p0)*1e12
let ck2_skew_ps       = (tck2p180 - tck2p0)*1e12
let clock_power_mw    = pclk*1e3
echo "ckw_first_edge_ns = $&ckw_first_edge_ns"
echo "ck4_skew_ps = $&ck4_skew_ps"
echo "ck2_skew_ps = $&ck2_skew_ps"
echo "clock_power_mw = $&clock_power_mw"
.endc
.end
