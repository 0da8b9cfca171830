* ============================================================================
* rx_lane.sp   front end, clocks and squelch of the slice
* ============================================================================
.subckt rx_lane padp padn ck0 ck180 rst_n iref
+ t0 t1 t2 t3 t4 t5 t6 pk0 pk1 pk2_0 pk2_1 cal_slc cal_fe cal_sq s0 s1 s2 s3 s4 s5 r0 r1
+ slp sln ck8_0 ck8_180 ck4_0 ck4b_0 ck2g ck2b_0 ck4_180 ck4b_180 ck2_180 ck2b_180 ckw
+ sq_active vdd vss os_ctle=0 os_ctle2=0 os_gain=0 os_rect=0 os_rep=0 os_cmp=0

* The two rx_phase instances sit beside this cell in the deck, because
* ngspice silently misconnects a subcircuit of more than about 100 ports.

* ----------------------------------------------------------------------------
* Supply branches
* ----------------------------------------------------------------------------
* 0 V ammeters, read by the lane bench as i(v.xlane.vfrontend) and so on.
* The clocks' branches are inside rx_clocks.
Vfrontend vdd vdd_frontend 0
Vbias     vdd vdd_bias     0
Vsquelch  vdd vdd_squelch  0

* ----------------------------------------------------------------------------
* Front end
* ----------------------------------------------------------------------------
Xterm    padp padn inp inn vdd_frontend vss rx_term
Xctle    inp inn ctp ctn pk0 pk1 cal_fe ictle vdd_frontend vss ctle os_in={os_ctle}
Xctle2   ctp ctn c2p c2n pk2_0 pk2_1 ictle vdd_frontend vss ctle2 os_in={os_ctle2}
Xgain    c2p c2n slp sln t0 t1 t2 t3 t4 t5 t6 cal_slc icml vdd_frontend vss cml_gain os_in={os_gain}
Xbias    iref ictle icml isq vdd_bias vss bias

* ----------------------------------------------------------------------------
* Clocks
* ----------------------------------------------------------------------------
Xclocks  ck0 ck180 rst_n ck8_0 ck8_180 ck4_0 ck4b_0 ck2g ck2b_0
+ ck4_180 ck4b_180 ck2_180 ck2b_180 ckw vdd vss rx_clocks

* ----------------------------------------------------------------------------
* Squelch
* ----------------------------------------------------------------------------
Xsquelch padp padn ckw ck2g s0 s1 s2 s3 s4 s5 r0 r1 cal_sq sq_active isq vdd_squelch vss squelch
+ os_rect={os_rect} os_rep={os_rep} os_cmp={os_cmp}

* ----------------------------------------------------------------------------
* Wire loads between blocks
* ----------------------------------------------------------------------------
Cwctp    ctp   vss {10*0.2f*cap_scale*wire_scale}      $ 10 um, ctle to ctle2
Cwctn    ctn   vss {10*0.2f*cap_scale*wire_scale}
Cwc2p    c2p   vss {10*0.2f*cap_scale*wire_scale}      $ 10 um, ctle2 to gain stage
Cwc2n    c2n   vss {10*0.2f*cap_scale*wire_scale}
Cwictle  ictle vss {20*0.2f*cap_scale*wire_scale}      $ 20 um bias lines
Cwicml   icml  vss {20*0.2f*cap_scale*wire_scale}
Cwisq    isq   vss {30*0.2f*cap_scale*wire_scale}
.ends rx_lane
