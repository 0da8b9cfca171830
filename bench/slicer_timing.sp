* slicer_timing: slicer decision and SR latch set on 11 mV
* ============================================================================
* slicer_timing.sp   slicer and latch timing on 11 mV overdrive
* ============================================================================
.include "$PDK_ROOT/asap7/models/ngspice/7nm_SS.pm"
.include "../netlist/slicer.sp"
.include "../netlist/sr_latch.sp"
.include "../netlist/gray_dec.sp"

* ---- supply -----------------------------------------------------------------
Vdd     vdd   0     {vdd}

* ---- input, +-11 mV alternating each cycle through 50 ohm --------------------
* The sign flips during precharge so that every evaluation has to move the
* latch. Cycle 3 (from 350 ps) is +11 mV and cycle 4 is -11 mV.
.param vcm=0.475 vov=0.011
Vinp    sp    0     pwl(0 {vcm+vov/2} 165p {vcm+vov/2} 170p {vcm-vov/2} 290p {vcm-vov/2} 295p {vcm+vov/2}
+                       415p {vcm+vov/2} 420p {vcm-vov/2} 540p {vcm-vov/2} 545p {vcm+vov/2})
Vinn    sn    0     pwl(0 {vcm-vov/2} 165p {vcm-vov/2} 170p {vcm+vov/2} 290p {vcm+vov/2} 295p {vcm-vov/2}
+                       415p {vcm-vov/2} 420p {vcm+vov/2} 540p {vcm+vov/2} 545p {vcm-vov/2})
Rinp    sp    inp   50
Rinn    sn    inn   50

* ---- 8 GHz clock, 50 ohm source, 17 ps from 20 to 80% -----------------------
Vclk    ck    0     pulse(0 {vdd} 86p 28p 28p 34.5p 125p)
Rclk    ck    clk   50

* ---- slicer, latch and decoder -------------------------------------------------
Xslc    inp inn clk 0 0 0 0 0 0 0 0 0 outp outn vdd 0 slicer
Xlat    outp outn q qb vdd 0 sr_latch
Xdec    vdd q vdd 0 msb lsb err vdd 0 gray_dec

* wires between the blocks, as in rx_phase
Cwoutp  outp  0     {0.15f*cap_scale*wire_scale}
Cwoutn  outn  0     {0.15f*cap_scale*wire_scale}
Cwq     q     0     {5*0.2f*cap_scale*wire_scale}     $ 5 um, latch to decoder
Cwqb    qb    0     {0.15f*cap_scale*wire_scale}

* retimer data input, a transfer gate of 2 fins each side and the latch behind it
Nldp    dl1   msb   vdd   vdd  pmos_lvt  nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}
Nldn    dl1   msb   0     0    nmos_lvt  nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}
Nlqb    ql1   qb    vdd   vdd  pmos_lvt  nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}
Nlqn    ql1   qb    0     0    nmos_lvt  nfin=1 asej={jarea(1)} psej={jperim(1)} adej={jarea(1)} pdej={jperim(1)}

.tran 0.5p 620p

.control
set num_threads=1
run
let half = vdd/2

* cycle 3, +11 mV: outp falls and q rises
meas tran tclk3  when v(clk)=half rise=3
meas tran tdec3  when v(outp)=half fall=1 from=350p
meas tran trel3  when v(outp)=half rise=1 from=360p
meas tran tset3  when v(q)=half rise=1 from=350p
meas tran tmsb3  when v(msb)=half rise=1 from=350p

* cycle 4, -11 mV: outn falls and q falls
meas tran tclk4  when v(clk)=half rise=4
meas tran tdec4  when v(outn)=half fall=1 from=475p
meas tran trel4  when v(outn)=half rise=1 from=485p
meas tran tset4  when v(q)=half fall=1 from=475p
meas tran tmsb4  when v(msb)=half fall=1 from=475p

let dec3 = (tdec3 - tclk3)*1e12
let dec4 = (tdec4 - tclk4)*1e12
let pul3 = (trel3 - tdec3)*1e12
let pul4 = (trel4 - tdec4)*1e12
let set3 = (tset3 - tclk3)*1e12
let set4 = (tset4 - tclk4)*1e12
let val3 = (tmsb3 - tclk3)*1e12
let val4 = (tmsb4 - tclk4)*1e12

* worst of the two edges
let decision_ps = dec3
if dec4 > dec3
  let decision_ps = dec4
end
let sr_pulse_ps = pul3
if pul4 < pul3
  let sr_pulse_ps = pul4
end
let latch_set_ps = set3
if set4 > set3
  let latch_set_ps = set4
end
let gray_valid_ps = val3
if val4 > val3
  let gray_valid_ps = val4
end
* precharge, read as the fourth evaluation starts (the clock leaves 0 V at
* 461 ps): the furthest of the slicer's clocked nodes from the supply, in
* percent of the supply
meas tran vxp  find v(xslc.xp)   at=461p
meas tran vxn  find v(xslc.xn)   at=461p
meas tran vop  find v(xslc.op)   at=461p
meas tran von  find v(xslc.on)   at=461p
meas tran vtl  find v(xslc.tail) at=461p
meas tran vta  find v(xslc.taux) at=461p
meas tran vsup find v(vdd)       at=461p
compose rested values $&vxp $&vxn $&vop $&von $&vtl $&vta
let precharge_pct = 100*(vsup - vecmin(rested))/vsup
print decision_ps sr_pulse_ps latch_set_ps gray_valid_ps precharge_pct
.endc
.end
