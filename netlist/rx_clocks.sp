* ============================================================================
* rx_clocks.sp   clock buffers, dividers and reset retiming
* ============================================================================
* ck0 ck180 rst_n                    8 GHz bench clocks at the pins, chip reset
* ck8_0 ck8_180                      buffered 8 GHz clocks to the slicers
* ck4_0 ck4b_0 ck2_0 ck2b_0          phase 0 deserialiser clocks
* ck4_180 ck4b_180 ck2_180 ck2b_180  phase 180 deserialiser clocks
* ckw                                500 MHz word clock
.subckt rx_clocks ck0 ck180 rst_n ck8_0 ck8_180 ck4_0 ck4b_0 ck2_0 ck2b_0
+ ck4_180 ck4b_180 ck2_180 ck2b_180 ckw vdd vss

* ---- supply branches
* 0 V ammeters, read by the lane bench as i(v.xlane.xclocks.vbuffers) and
* i(v.xlane.xclocks.vdividers). The dividers' branch feeds the reset cells too.
Vbuffers  vdd       vdd_buffers  0
Vdividers vdd       vdd_dividers 0

* ---- clock buffers
Xbuf0     ck0       ck8_0     vdd_buffers vss clk_buf
Xbuf180   ck180     ck8_180   vdd_buffers vss clk_buf

* ---- reset synchroniser
Xsync     ck8_0     rst_n     rst       vdd_dividers vss rst_sync

* ---- reset alignment
* rst leaves rst_sync on a CK0 edge, but the phase 0 dividers count on CK180.
* A direct hand-off would have half a period, which ss does not meet, so rst
* takes the falling-edge path of a demux2 on CK180 (q0 of Xalign0) and two
* CK0 flops (q1 of Xalign1 and Xalign2). Every hand-off then has a full
* period, and phase 180 always leaves reset 62.5 ps after phase 0.
Xalign0   rst       ck8_180   ck8_0     rst0      spare0    vdd_dividers vss demux2
Xalign1   rst       ck8_0     ck8_180   spare1    rst1      vdd_dividers vss demux2
Xalign2   rst1      ck8_0     ck8_180   spare2    rst180    vdd_dividers vss demux2

* ---- phase 0 dividers, counting on CK180
* The 4 GHz outputs drive the deserialisers directly. They change half a
* period after the phase's retimed decisions, so no buffer delay sets the
* first stage's sampling point.
Xdiv4p0   ck8_180   ck8_0     rst0      ck4_0     ck4b_0    vdd_dividers vss div2
Xdiv2p0   ck4b_0    ck4_0     rst0      ck2_0     ck2b_0    vdd_dividers vss div2

* ---- phase 180 dividers, counting on CK0
Xdiv4p180 ck8_0     ck8_180   rst180    ck4_180   ck4b_180  vdd_dividers vss div2
Xdiv2p180 ck4b_180  ck4_180   rst180    ck2_180   ck2b_180  vdd_dividers vss div2

* ---- word clock
Xdiv1g    ck2_0     ck2b_0    rst0      ck1_0     ck1b_0    vdd_dividers vss div2
Xdivw     ck1_0     ck1b_0    rst0      ckw       ckwb      vdd_dividers vss div2

* ---- wire loads
Cwrst0    rst0      vss       {30*0.2f*cap_scale*wire_scale}    $ 30 um to four dividers
Cwrst180  rst180    vss       {20*0.2f*cap_scale*wire_scale}    $ 20 um to two dividers
.ends rx_clocks
