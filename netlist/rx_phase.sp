* ============================================================================
* rx_phase.sp   slicers, latches, decoder and deserialisers of one phase
* ============================================================================
.subckt rx_phase inp inn clk ck4 ck4b ck2 ck2b
+ l0 l1 l2 l3 l4 l5 l6 l7 l8
+ m0 m1 m2 m3 m4 m5 m6 m7 m8
+ h0 h1 h2 h3 h4 h5 h6 h7 h8
+ e0 e1 e2 e3 e4 e5 e6 e7 e8
+ msb0 msb1 msb2 msb3 lsb0 lsb1 lsb2 lsb3 err0 err1 err2 err3
+ vdd vss os_low=0 os_mid=0 os_high=0 os_error=0
+ aux_low=0 aux_mid=0 aux_high=0 aux_error=0

* ----------------------------------------------------------------------------
* Supply branches
* ----------------------------------------------------------------------------
* 0 V ammeters, read by the lane bench as i(v.xphase_a.vslicers) and so on.
Vslicers       vdd vdd_slicers       0
Vlatches       vdd vdd_latches       0
Vdeserialisers vdd vdd_deserialisers 0

* ----------------------------------------------------------------------------
* Slicers
* ----------------------------------------------------------------------------
Xlow   inp inn clk l0 l1 l2 l3 l4 l5 l6 l7 l8 lowp lown vdd_slicers vss slicer os_in={os_low} os_aux={aux_low}
Xmid   inp inn clk m0 m1 m2 m3 m4 m5 m6 m7 m8 midp midn vdd_slicers vss slicer os_in={os_mid} os_aux={aux_mid}
Xhigh  inp inn clk h0 h1 h2 h3 h4 h5 h6 h7 h8 highp highn vdd_slicers vss slicer os_in={os_high} os_aux={aux_high}
Xerror inp inn clk e0 e1 e2 e3 e4 e5 e6 e7 e8 errp errn vdd_slicers vss slicer os_in={os_error} os_aux={aux_error}

* ----------------------------------------------------------------------------
* Latches and Gray decoder
* ----------------------------------------------------------------------------
Xlatch_low   lowp  lown  dl  dlb  vdd_latches vss sr_latch
Xlatch_mid   midp  midn  dm  dmb  vdd_latches vss sr_latch
Xlatch_high  highp highn dh  dhb  vdd_latches vss sr_latch
Xlatch_error errp  errn  de  deb  vdd_latches vss sr_latch
Xgray        dl dm dhb de msb lsb err vdd_latches vss gray_dec

* ----------------------------------------------------------------------------
* Retiming on the slicer clock
* ----------------------------------------------------------------------------
* Each decoded symbol and error bit is taken one slicer clock after its
* decision, by a flip-flop beside the decoder. The phase's 4 GHz clock comes
* from a divider counting on the opposite slicer clock, so the first demux2
* samples about half a period after its data changes, both delays being a
* flip-flop's clock-to-output.
Xretime_msb    msb  clk  retimed_msb    vdd_deserialisers vss retime
Xretime_lsb    lsb  clk  retimed_lsb    vdd_deserialisers vss retime
Xretime_error  err  clk  retimed_error  vdd_deserialisers vss retime

* ----------------------------------------------------------------------------
* Deserialisers
* ----------------------------------------------------------------------------
* The second stage runs on ck2b, so each word changes on the falling edge of
* ck2, half a CK2G period away from the logic's sampling edge.
Xdeser_msb retimed_msb   ck4 ck4b ck2b ck2 msb0 msb1 msb2 msb3 vdd_deserialisers vss deser4
Xdeser_lsb retimed_lsb   ck4 ck4b ck2b ck2 lsb0 lsb1 lsb2 lsb3 vdd_deserialisers vss deser4
Xdeser_err retimed_error ck4 ck4b ck2b ck2 err0 err1 err2 err3 vdd_deserialisers vss deser4

* ----------------------------------------------------------------------------
* Wire loads between blocks
* ----------------------------------------------------------------------------
Cwlowp  lowp  vss {0.15f*cap_scale*wire_scale}
Cwlown  lown  vss {0.15f*cap_scale*wire_scale}
Cwmidp  midp  vss {0.15f*cap_scale*wire_scale}
Cwmidn  midn  vss {0.15f*cap_scale*wire_scale}
Cwhighp highp vss {0.15f*cap_scale*wire_scale}
Cwhighn highn vss {0.15f*cap_scale*wire_scale}
Cwerrp  errp  vss {0.15f*cap_scale*wire_scale}
Cwerrn  errn  vss {0.15f*cap_scale*wire_scale}
Cwdl    dl    vss {5*0.2f*cap_scale*wire_scale}      $ 5 um, latch to decoder
Cwdm    dm    vss {5*0.2f*cap_scale*wire_scale}
Cwdhb   dhb   vss {5*0.2f*cap_scale*wire_scale}      $ 5 um, the high latch's complement to the decoder
Cwde    de    vss {5*0.2f*cap_scale*wire_scale}      $ 5 um, error latch to the decoder
Cwdlb   dlb   vss {0.15f*cap_scale*wire_scale}
Cwdmb   dmb   vss {0.15f*cap_scale*wire_scale}
Cwdh    dh    vss {0.15f*cap_scale*wire_scale}
Cwdeb   deb   vss {0.15f*cap_scale*wire_scale}
Cwmsb   msb   vss {0.15f*cap_scale*wire_scale}
Cwlsb   lsb   vss {0.15f*cap_scale*wire_scale}
Cwerr   err   vss {0.15f*cap_scale*wire_scale}
Cwrmsb  retimed_msb   vss {10*0.2f*cap_scale*wire_scale}    $ 10 um, retimer to deserialiser
Cwrlsb  retimed_lsb   vss {10*0.2f*cap_scale*wire_scale}
Cwrerr  retimed_error vss {10*0.2f*cap_scale*wire_scale}
.ends rx_phase
