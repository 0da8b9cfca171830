* ============================================================================
* logic_clocks.sp   clock and data timing at the logic's pins
* ============================================================================
.include "$PDK_ROOT/asap7/models/ngspice/7nm_TT.pm"
.include "../netlist/retime.sp"
.include "../netlist/demux2.sp"
.include "../netlist/div2.sp"
.include "../netlist/clk_buf.sp"
.include "../netlist/rst_sync.sp"
.include "../netlist/deser4.sp"
.include "../netlist/rx_clocks.sp"
.include "logic_input.sp"
.include "clock_loads.sp"

* ---- supply
Vdd     vdd   0     {vdd}

* ---- bench clocks and reset
Vck0    sck0   0    pulse(0 {vdd} 0     28.3p 28.3p 34.2p 125p)
Vck180  sck180 0    pulse(0 {vdd} 62.5p 28.3p 28.3p 34.2p 125p)
Rck0    sck0   ck0    50
Rck180  sck180 ck180  50
Vrst    srst   0    pwl(0 0 0.325n 0 0.375n {vdd})
Rrst    srst   rst_n  50

* ---- decisions
* Four ones and four zeros a phase, so every deserialiser output changes
* once a CK2G cycle whatever word boundary the reset gives. Each bit changes
* 105 ps after its CK0 edge, midway between retimer edges at every corner.
Vd0     sd0    0    pulse(0 {vdd} 105p   20p 20p 480p 1n)
Vd180   sd180  0    pulse(0 {vdd} 167.5p 20p 20p 480p 1n)
Rd0     sd0    d0     50
Rd180   sd180  d180   50

* ---- clocks
Xclocks ck0 ck180 rst_n ck8_0 ck8_180 ck4_0 ck4b_0 ck2_0 ck2b_0
+ ck4_180 ck4b_180 ck2_180 ck2b_180 ckw vdd 0 rx_clocks

* ---- one data path a phase, as in rx_phase
Xret0   d0    ck8_0    r0    vdd 0  retime
Xret180 d180  ck8_180  r180  vdd 0  retime
Cwr0    r0    0  {10*0.2f*cap_scale*wire_scale}    $ 10 um, retimer to deserialiser
Cwr180  r180  0  {10*0.2f*cap_scale*wire_scale}
Xdes0   r0    ck4_0    ck4b_0    ck2b_0    ck2_0    p0q0 p0q1 p0q2 p0q3  vdd 0  deser4
Xdes180 r180  ck4_180  ck4b_180  ck2b_180  ck2_180  p1q0 p1q1 p1q2 p1q3  vdd 0  deser4

* ---- logic inputs
Xin00   p0q0  p0q0_logic  vdd 0  logic_input
Xin01   p0q1  p0q1_logic  vdd 0  logic_input
Xin02   p0q2  p0q2_logic  vdd 0  logic_input
Xin03   p0q3  p0q3_logic  vdd 0  logic_input
Xin10   p1q0  p1q0_logic  vdd 0  logic_input
Xin11   p1q1  p1q1_logic  vdd 0  logic_input
Xin12   p1q2  p1q2_logic  vdd 0  logic_input
Xin13   p1q3  p1q3_logic  vdd 0  logic_input

* ---- clock loads of the blocks left out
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
Xr1a    0  ck8_180  r1a  vdd 0  retime
Xr1b    0  ck8_180  r1b  vdd 0  retime
Xd0a    ck4_0    ck4b_0    ck2_0    ck2b_0    vdd 0  deser_clock_load
Xd0b    ck4_0    ck4b_0    ck2_0    ck2b_0    vdd 0  deser_clock_load
Xd1a    ck4_180  ck4b_180  ck2_180  ck2b_180  vdd 0  deser_clock_load
Xd1b    ck4_180  ck4b_180  ck2_180  ck2b_180  vdd 0  deser_clock_load

* ---- CK2G and word clock loads
Xck2g   ck2_0    vdd 0  ck2g_load
Xckw    ckw      vdd 0  word_clock_load

.options klu

.control
set num_threads=1
save vdd ck2_0 ckw p0q0 p0q1 p0q2 p0q3 p1q0 p1q1 p1q2 p1q3
tran 2p 4.2n uic
set wr_singlescale
set wr_vecnames
wrdata logic_clocks.txt vdd ck2_0 ckw p0q0 p0q1 p0q2 p0q3 p1q0 p1q1 p1q2 p1q3

* ---- CPU time
shell cut -d " " -f 4 /proc/self/stat | xargs -I @@ cut -d " " -f 4 /proc/@@/stat | xargs -I @@ ps -p @@ -o cputimes= | xargs -I @@ echo ngspice CPU seconds @@
.endc
.end
