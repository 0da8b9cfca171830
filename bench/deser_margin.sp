* ============================================================================
* deser_margin.sp   setup and hold margins of the retimers and deserialisers
* ============================================================================
.include "$PDK_ROOT/asap7/models/ngspice/7nm_TT.pm"
.include "../netlist/slicer.sp"
.include "../netlist/sr_latch.sp"
.include "../netlist/gray_dec.sp"
.include "../netlist/retime.sp"
.include "../netlist/demux2.sp"
.include "../netlist/div2.sp"
.include "../netlist/clk_buf.sp"
.include "../netlist/rst_sync.sp"
.include "../netlist/deser4.sp"
.include "../netlist/rx_phase.sp"
.include "../netlist/rx_clocks.sp"
.include "logic_input.sp"
.include "clock_loads.sp"

* ---- timing parameters
* tclk is the third rising edge of the buffered CK0. Each symbol reaches the
* slicer inputs 40 ps before its clock edge, in the middle of the precharge
* half. The inputs are drawn for the tclk below and moved to the measured
* edge while the run is paused.
.param tclk = 288p
.param tx   = {tclk-40p}
.param vcm  = 0.475
.csparam tclk_drawn = {tclk}

* ---- supply
Vdd     vdd   0     {vdd}

* ---- bench clocks and reset
Vck0    sck0   0    pulse(0 {vdd} 0     28.3p 28.3p 34.2p 125p)
Vck180  sck180 0    pulse(0 {vdd} 62.5p 28.3p 28.3p 34.2p 125p)
Rck0    sck0   ck0    50
Rck180  sck180 ck180  50
Vrst    srst   0    pwl(0 0 0.325n 0 0.375n {vdd})
Rrst    srst   rst_n  50

* ---- slicer input
* Symbols from a fixed-seed draw of eight levels. The slicer offsets put the
* thresholds at -30, 0 and 30 mV, so levels 11 mV from a threshold give the
* slowest decisions and +-333 mV the fastest. The offsets stay small, as a
* large one would slow the outer slicers beyond what their DAC does.
Vinp    sinp  0     pwl(0 {vcm+0.1665} {tx+121p} {vcm+0.1665} {tx+129p} {vcm+0.0095} {tx+246p} {vcm+0.0095}
+       {tx+254p} {vcm+0.0055} {tx+371p} {vcm+0.0055} {tx+379p} {vcm-0.0095} {tx+621p} {vcm-0.0095}
+       {tx+629p} {vcm-0.1665} {tx+746p} {vcm-0.1665} {tx+754p} {vcm+0.0095} {tx+871p} {vcm+0.0095}
+       {tx+879p} {vcm+0.1665} {tx+996p} {vcm+0.1665} {tx+1004p} {vcm-0.0205} {tx+1121p} {vcm-0.0205}
+       {tx+1129p} {vcm+0.0095} {tx+1246p} {vcm+0.0095} {tx+1254p} {vcm-0.1665} {tx+1371p} {vcm-0.1665}
+       {tx+1379p} {vcm+0.0205} {tx+1496p} {vcm+0.0205} {tx+1504p} {vcm-0.0095} {tx+1621p} {vcm-0.0095}
+       {tx+1629p} {vcm+0.1665} {tx+1746p} {vcm+0.1665} {tx+1754p} {vcm+0.0205} {tx+1871p} {vcm+0.0205}
+       {tx+1879p} {vcm-0.0095} {tx+2121p} {vcm-0.0095} {tx+2129p} {vcm-0.0055} {tx+2246p} {vcm-0.0055}
+       {tx+2254p} {vcm-0.1665} {tx+2371p} {vcm-0.1665} {tx+2379p} {vcm-0.0205} {tx+2496p} {vcm-0.0205}
+       {tx+2504p} {vcm-0.0095} {tx+2621p} {vcm-0.0095} {tx+2629p} {vcm-0.0205} {tx+2746p} {vcm-0.0205}
+       {tx+2754p} {vcm+0.0205} {tx+2871p} {vcm+0.0205} {tx+2879p} {vcm-0.0205} {tx+2996p} {vcm-0.0205}
+       {tx+3004p} {vcm+0.0055} {tx+3121p} {vcm+0.0055} {tx+3129p} {vcm-0.0055} {tx+3371p} {vcm-0.0055}
+       {tx+3379p} {vcm+0.0205} {tx+3496p} {vcm+0.0205} {tx+3504p} {vcm-0.0205} {tx+3621p} {vcm-0.0205}
+       {tx+3629p} {vcm+0.0055} {tx+3746p} {vcm+0.0055} {tx+3754p} {vcm-0.0055} {tx+3871p} {vcm-0.0055}
+       {tx+3879p} {vcm+0.0205})
Vinn    sinn  0     pwl(0 {vcm-0.1665} {tx+121p} {vcm-0.1665} {tx+129p} {vcm-0.0095} {tx+246p} {vcm-0.0095}
+       {tx+254p} {vcm-0.0055} {tx+371p} {vcm-0.0055} {tx+379p} {vcm+0.0095} {tx+621p} {vcm+0.0095}
+       {tx+629p} {vcm+0.1665} {tx+746p} {vcm+0.1665} {tx+754p} {vcm-0.0095} {tx+871p} {vcm-0.0095}
+       {tx+879p} {vcm-0.1665} {tx+996p} {vcm-0.1665} {tx+1004p} {vcm+0.0205} {tx+1121p} {vcm+0.0205}
+       {tx+1129p} {vcm-0.0095} {tx+1246p} {vcm-0.0095} {tx+1254p} {vcm+0.1665} {tx+1371p} {vcm+0.1665}
+       {tx+1379p} {vcm-0.0205} {tx+1496p} {vcm-0.0205} {tx+1504p} {vcm+0.0095} {tx+1621p} {vcm+0.0095}
+       {tx+1629p} {vcm-0.1665} {tx+1746p} {vcm-0.1665} {tx+1754p} {vcm-0.0205} {tx+1871p} {vcm-0.0205}
+       {tx+1879p} {vcm+0.0095} {tx+2121p} {vcm+0.0095} {tx+2129p} {vcm+0.0055} {tx+2246p} {vcm+0.0055}
+       {tx+2254p} {vcm+0.1665} {tx+2371p} {vcm+0.1665} {tx+2379p} {vcm+0.0205} {tx+2496p} {vcm+0.0205}
+       {tx+2504p} {vcm+0.0095} {tx+2621p} {vcm+0.0095} {tx+2629p} {vcm+0.0205} {tx+2746p} {vcm+0.0205}
+       {tx+2754p} {vcm-0.0205} {tx+2871p} {vcm-0.0205} {tx+2879p} {vcm+0.0205} {tx+2996p} {vcm+0.0205}
+       {tx+3004p} {vcm-0.0055} {tx+3121p} {vcm-0.0055} {tx+3129p} {vcm+0.0055} {tx+3371p} {vcm+0.0055}
+       {tx+3379p} {vcm-0.0205} {tx+3496p} {vcm-0.0205} {tx+3504p} {vcm+0.0205} {tx+3621p} {vcm+0.0205}
+       {tx+3629p} {vcm-0.0055} {tx+3746p} {vcm-0.0055} {tx+3754p} {vcm+0.0055} {tx+3871p} {vcm+0.0055}
+       {tx+3879p} {vcm-0.0205})
Rinp    sinp   inp    50
Rinn    sinn   inn    50

* ---- clocks
Xclocks ck0 ck180 rst_n ck8_0 ck8_180 ck4_0 ck4b_0 ck2_0 ck2b_0
+ ck4_180 ck4b_180 ck2_180 ck2b_180 ckw vdd 0 rx_clocks

* ---- phase 0, codes at zero
Xphase  inp inn ck8_0 ck4_0 ck4b_0 ck2_0 ck2b_0
+ 0 0 0 0 0 0 0 0 0  0 0 0 0 0 0 0 0 0  0 0 0 0 0 0 0 0 0  0 0 0 0 0 0 0 0 0
+ msb0 msb1 msb2 msb3 lsb0 lsb1 lsb2 lsb3 err0 err1 err2 err3
+ vdd 0 rx_phase os_low=-0.030 os_mid=0 os_high=0.030 os_error=0.030

* ---- logic inputs
Xload_msb0 msb0 msb0_logic vdd 0 logic_input
Xload_msb1 msb1 msb1_logic vdd 0 logic_input
Xload_msb2 msb2 msb2_logic vdd 0 logic_input
Xload_msb3 msb3 msb3_logic vdd 0 logic_input
Xload_lsb0 lsb0 lsb0_logic vdd 0 logic_input
Xload_lsb1 lsb1 lsb1_logic vdd 0 logic_input
Xload_lsb2 lsb2 lsb2_logic vdd 0 logic_input
Xload_lsb3 lsb3 lsb3_logic vdd 0 logic_input
Xload_err0 err0 err0_logic vdd 0 logic_input
Xload_err1 err1 err1_logic vdd 0 logic_input
Xload_err2 err2 err2_logic vdd 0 logic_input
Xload_err3 err3 err3_logic vdd 0 logic_input

* ---- phase 180 clock loads
Xs1a    ck8_180  vdd 0  slicer_clock_load
Xs1b    ck8_180  vdd 0  slicer_clock_load
Xs1c    ck8_180  vdd 0  slicer_clock_load
Xs1d    ck8_180  vdd 0  slicer_clock_load
Xr1a    0  ck8_180  r1a  vdd 0  retime
Xr1b    0  ck8_180  r1b  vdd 0  retime
Xr1c    0  ck8_180  r1c  vdd 0  retime
Xd1a    ck4_180  ck4b_180  ck2_180  ck2b_180  vdd 0  deser_clock_load
Xd1b    ck4_180  ck4b_180  ck2_180  ck2b_180  vdd 0  deser_clock_load
Xd1c    ck4_180  ck4b_180  ck2_180  ck2b_180  vdd 0  deser_clock_load

* ---- CK2G and word clock loads
Xck2g   ck2_0    vdd 0  ck2g_load
Xckw    ckw      vdd 0  word_clock_load

.options klu

.control
set num_threads=1

* ---- kept nets
* Only the nets that the margins read are kept, which shortens every lookup
* in the loop below.
save vdd ck8_0 ck4_0 ck4b_0 ck2_0 ck2b_0
save xphase.msb xphase.lsb xphase.err
save xphase.retimed_msb xphase.retimed_lsb xphase.retimed_error
save xphase.xretime_msb.ckb xphase.xretime_lsb.ckb xphase.xretime_error.ckb
save xphase.xretime_msb.ma xphase.xretime_lsb.ma xphase.xretime_error.ma
save xphase.xdeser_msb.xfirst.a1 xphase.xdeser_msb.xfirst.b1 xphase.xdeser_msb.early xphase.xdeser_msb.late
save xphase.xdeser_msb.xearly.a1 xphase.xdeser_msb.xearly.b1 xphase.xdeser_msb.xlate.a1 xphase.xdeser_msb.xlate.b1
save xphase.xdeser_lsb.xfirst.a1 xphase.xdeser_lsb.xfirst.b1 xphase.xdeser_lsb.early xphase.xdeser_lsb.late
save xphase.xdeser_lsb.xearly.a1 xphase.xdeser_lsb.xearly.b1 xphase.xdeser_lsb.xlate.a1 xphase.xdeser_lsb.xlate.b1
save xphase.xdeser_err.xfirst.a1 xphase.xdeser_err.xfirst.b1 xphase.xdeser_err.early xphase.xdeser_err.late
save xphase.xdeser_err.xearly.a1 xphase.xdeser_err.xearly.b1 xphase.xdeser_err.xlate.a1 xphase.xdeser_err.xlate.b1
save msb0 msb1 msb2 msb3 lsb0 lsb1 lsb2 lsb3 err0 err1 err2 err3
save msb0_logic msb1_logic msb2_logic msb3_logic lsb0_logic lsb1_logic lsb2_logic lsb3_logic
save err0_logic err1_logic err2_logic err3_logic

* ---- buffered clock edge
* The run pauses at 0.34 ns, after the third rising edge (0.29 to 0.30 ns
* over the corners) and before the inputs first move at tclk + 81 ps. An
* edge too early for that stops the deck, as the moved inputs would jump.
stop when time > 0.34n
tran 1p 3.9n uic
meas tran supply find v(vdd) at=10p
let threshold = supply/2
let tbuf = 0
meas tran tbuf when v(ck8_0)=$&threshold rise=3
if tbuf + 81p lt 0.345n
  echo "deser_margin: the third buffered clock edge at $&tbuf s is too early for the pause at 0.34 ns"
  quit 1
end

* ---- inputs moved to the measured edge
* Every corner of the two PWL sources but the first, at time zero, moves by
* the same amount, and the run goes on from the pause.
let point = vector(length(@vinp[pwl]))
let moved = (point gt 0) * (floor(point / 2) * 2 eq point) * (tbuf - tclk_drawn)
let inp = @vinp[pwl] + moved
let inn = @vinn[pwl] + moved
alter @vinp[pwl] = [ $&inp ]
alter @vinn[pwl] = [ $&inn ]
delete all
resume

* ---- levels and window
meas tran supply find v(vdd) at=10p
let half   = supply/2
let tstart = 1.4n
let tend   = 3.8n

* ---- margins
* A stored level that differs from the data at its edge, or a retimer output
* that does, leaves the stage no setup margin. The logic's input is not checked
* this way, as its flip-flop is not drawn.
* Both margins are taken at the transfer gate that closes on each capture edge
* in the window. Setup runs from the last crossing of half supply by the
* storage node behind it (for the logic, the output of its input inverter) to
* the clock at half supply. Hold runs from the later of the clock and its
* complement at half supply to the next change at the gate's input. A change
* at the data pin with no crossing at the node before the edge counts as a
* setup failure.
* A variable name runs on through dots, so the tails of inner net names are
* held in variables of their own.
set pin_ckb   = .ckb
set pin_ma    = .ma
set first_a1  = .xfirst.a1
set first_b1  = .xfirst.b1
set pin_early = .early
set pin_late  = .late
set early_a1  = .xearly.a1
set early_b1  = .xearly.b1
set late_a1   = .xlate.a1
set late_b1   = .xlate.b1
set net_logic = _logic
let stage_setup = vector(4) + 1
let stage_hold  = vector(4) + 1
foreach stage 0 1 2 3
  let which = 0
  foreach name msb lsb err
    foreach part 0 1 2 3
      let skip = 0
      if $stage lt 2
        let skip = $part gt 0
      end
      if $stage eq 2
        let skip = $part gt 1
      end
      if skip eq 0
        let both = 1
        let single = 0
        if $stage eq 0
          set dnet = xphase.$name
          set cell = xphase.xretime_$name
          if which eq 2
            set cell = xphase.xretime_error
          end
          set cknet = ck8_0
          set cbnet = $cell$pin_ckb
          set rnode = $cell$pin_ma
          set fnode = $cell$pin_ma
          set hnet  = $dnet
          set qnet  = xphase.retimed_$name
          if which eq 2
            set qnet = xphase.retimed_error
          end
          let both = 0
          let spacing = 125p
        end
        if $stage eq 1
          set dnet  = xphase.retimed_$name
          if which eq 2
            set dnet = xphase.retimed_error
          end
          set hnet  = $dnet
          set cknet = ck4_0
          set cbnet = ck4b_0
          set rnode = xphase.xdeser_$name$first_a1
          set fnode = xphase.xdeser_$name$first_b1
          let spacing = 125p
        end
        if $stage eq 2
          if $part eq 0
            set dnet  = xphase.xdeser_$name$pin_early
            set rnode = xphase.xdeser_$name$early_a1
            set fnode = xphase.xdeser_$name$early_b1
          else
            set dnet  = xphase.xdeser_$name$pin_late
            set rnode = xphase.xdeser_$name$late_a1
            set fnode = xphase.xdeser_$name$late_b1
          end
          set hnet  = $dnet
          set cknet = ck2b_0
          set cbnet = ck2_0
          let spacing = 250p
        end
        if $stage eq 3
          set dnet  = $name$part
          set hnet  = $dnet
          set cknet = ck2_0
          set cbnet = ck2_0
          set rnode = $name$part$net_logic
          set fnode = $name$part$net_logic
          let both = 0
          let single = 1
          let spacing = 500p
        end

        let edge = 1
        let tprev = tstart
        let tedge = 0
        while tedge lt tend - spacing
          let tedge = -1
          if both
            meas tran tedge when v($cknet)=$&half cross=$&edge from=$&tstart
          else
            meas tran tedge when v($cknet)=$&half rise=$&edge from=$&tstart
          end
          if tedge lt 0
            break
          end
          let tafter = tedge + 5p
          meas tran vafter find v($cknet) at=$&tafter
          let rising = vafter gt half

          * capture, the stored level against the data at the edge
          meas tran vdata find v($dnet) at=$&tedge
          let tstored = tedge + 20p
          if rising
            meas tran vstored find v($rnode) at=$&tstored
          else
            meas tran vstored find v($fnode) at=$&tstored
          end
          * The retimer's output is read 100 ps after its edge, before the
          * next edge can move it. Its clock-to-output reaches about 70 ps at
          * ss with doubled wire loads, and the first stage's setup margin
          * covers when it arrives.
          if $stage eq 0
            let tstored = tedge + 100p
            meas tran vstored find v($qnet) at=$&tstored
          end
          if $stage lt 3
            if (vdata gt half) ne (vstored gt half)
              let stage_setup[$stage] = 0
            end
          end

          * setup, where the pin holds a new level at the edge
          meas tran vbefore find v($dnet) at=$&tprev
          meas tran vnow find v($dnet) at=$&tedge
          if (vbefore gt half) ne (vnow gt half)
            let tpin = -1
            meas tran tpin when v($dnet)=$&half cross=LAST from=$&tprev to=$&tedge
            let tnode = -1
            if rising
              meas tran tnode when v($rnode)=$&half cross=LAST from=$&tpin to=$&tedge
            else
              meas tran tnode when v($fnode)=$&half cross=LAST from=$&tpin to=$&tedge
            end
            let setup = 0
            if tnode gt 0
              let setup = tedge - tnode
            end
            if setup lt stage_setup[$stage]
              let stage_setup[$stage] = setup
            end
          end

          * hold, from the later of clock and complement to the next change at the pin
          let tclose = tedge
          if single eq 0
            let tearly = tedge - 40p
            if rising
              meas tran tcloseb when v($cbnet)=$&half fall=1 from=$&tearly
            else
              meas tran tcloseb when v($cbnet)=$&half rise=1 from=$&tearly
            end
            if tcloseb gt tclose
              let tclose = tcloseb
            end
          end
          let tlimit = tedge + spacing
          let tnext = -1
          meas tran tnext when v($hnet)=$&half cross=1 from=$&tedge to=$&tlimit
          if tnext gt 0
            let hold = tnext - tclose
            if hold lt stage_hold[$stage]
              let stage_hold[$stage] = hold
            end
          end

          let tprev = tedge
          let edge = edge + 1
        end
      end
    end
    let which = which + 1
  end
end

* ---- results
let retimer_setup_ps = stage_setup[0]*1e12
let retimer_hold_ps  = stage_hold[0]*1e12
let first_setup_ps   = stage_setup[1]*1e12
let first_hold_ps    = stage_hold[1]*1e12
let second_setup_ps  = stage_setup[2]*1e12
let second_hold_ps   = stage_hold[2]*1e12
let output_setup_ps  = stage_setup[3]*1e12
let output_hold_ps   = stage_hold[3]*1e12
let setup_margin_ps  = vecmin(stage_setup)*1e12
let hold_margin_ps   = vecmin(stage_hold)*1e12
echo "retimer_setup_ps = $&retimer_setup_ps"
echo "retimer_hold_ps = $&retimer_hold_ps"
echo "first_setup_ps = $&first_setup_ps"
echo "first_hold_ps = $&first_hold_ps"
echo "second_setup_ps = $&second_setup_ps"
echo "second_hold_ps = $&second_hold_ps"
echo "output_setup_ps = $&output_setup_ps"
echo "output_hold_ps = $&output_hold_ps"
echo "setup_margin_ps = $&setup_margin_ps"
echo "hold_margin_ps = $&hold_margin_ps"

* ---- CPU time
* ngspice's own analysis times are wall-clock times in this build, so the
* CPU seconds of this ngspice process are read from ps.
shell cut -d " " -f 4 /proc/self/stat | xargs -I @@ cut -d " " -f 4 /proc/@@/stat | xargs -I @@ ps -p @@ -o cputimes= | xargs -I @@ echo ngspice CPU seconds @@
.endc
.end
