* ============================================================================
* deser_timing.sp   sampling margins of one deser4 on its own clocks
* ============================================================================
.include "$PDK_ROOT/asap7/models/ngspice/7nm_TT.pm"
.include "../netlist/clk_buf.sp"
.include "../netlist/div2.sp"
.include "../netlist/rst_sync.sp"
.include "../netlist/demux2.sp"
.include "../netlist/deser4.sp"
.include "../netlist/rx_clocks.sp"

* ---- timing parameters
* tclk is the first rising edge of the buffered CK0 and is measured before the
* data runs. Data edges sit 60 ps after each buffered edge, moved by shift.
.param tclk  = 38p
.param shift = 0
.param tx    = {tclk+60p+shift}

* ---- loads
* Slicer clock pin: tail and four precharge gates.
.subckt slicer_clock_load clk vdd vss
Nt      vss   clk   vss   vss   nmos_lvt  nfin=12 asej={jarea(12)} psej={jperim(12)} adej={jarea(12)} pdej={jperim(12)}  $ StrongARM tail
Np1     vdd   clk   vdd   vdd   pmos_lvt  nfin=4 asej={jarea(4)} psej={jperim(4)} adej={jarea(4)} pdej={jperim(4)}       $ precharge
Np2     vdd   clk   vdd   vdd   pmos_lvt  nfin=4 asej={jarea(4)} psej={jperim(4)} adej={jarea(4)} pdej={jperim(4)}       $ precharge
Np3     vdd   clk   vdd   vdd   pmos_lvt  nfin=4 asej={jarea(4)} psej={jperim(4)} adej={jarea(4)} pdej={jperim(4)}       $ precharge
Np4     vdd   clk   vdd   vdd   pmos_lvt  nfin=4 asej={jarea(4)} psej={jperim(4)} adej={jarea(4)} pdej={jperim(4)}       $ precharge
.ends slicer_clock_load

* Clock pins of one deser4 as gate loads, for the deser4 cells that carry no
* data here (fin counts of the demux2 transfer and keeper gates).
.subckt deser_clock_load ck4 ck4b ck2 ck2b vdd vss
Nn4     vss   ck4   vss   vss   nmos_lvt  nfin=8 asej={jarea(8)} psej={jperim(8)} adej={jarea(8)} pdej={jperim(8)}       $ one demux2 on ck4
Np4     vdd   ck4   vdd   vdd   pmos_lvt  nfin=6 asej={jarea(6)} psej={jperim(6)} adej={jarea(6)} pdej={jperim(6)}       $ one demux2 on ck4
Nn4b    vss   ck4b  vss   vss   nmos_lvt  nfin=6 asej={jarea(6)} psej={jperim(6)} adej={jarea(6)} pdej={jperim(6)}       $ one demux2 on ck4b
Np4b    vdd   ck4b  vdd   vdd   pmos_lvt  nfin=8 asej={jarea(8)} psej={jperim(8)} adej={jarea(8)} pdej={jperim(8)}       $ one demux2 on ck4b
Nn2     vss   ck2   vss   vss   nmos_lvt  nfin=16 asej={jarea(16)} psej={jperim(16)} adej={jarea(16)} pdej={jperim(16)}  $ two demux2 on ck2
Np2     vdd   ck2   vdd   vdd   pmos_lvt  nfin=12 asej={jarea(12)} psej={jperim(12)} adej={jarea(12)} pdej={jperim(12)}  $ two demux2 on ck2
Nn2b    vss   ck2b  vss   vss   nmos_lvt  nfin=12 asej={jarea(12)} psej={jperim(12)} adej={jarea(12)} pdej={jperim(12)}  $ two demux2 on ck2b
Np2b    vdd   ck2b  vdd   vdd   pmos_lvt  nfin=16 asej={jarea(16)} psej={jperim(16)} adej={jarea(16)} pdej={jperim(16)}  $ two demux2 on ck2b
.ends deser_clock_load

* Input stage of the logic: one inverter behind 20 um of wire.
.subckt logic_load a vdd vss
Nn      y     a     vss   vss   nmos_lvt  nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}       $ logic input inverter
Np      y     a     vdd   vdd   pmos_lvt  nfin=2 asej={jarea(2)} psej={jperim(2)} adej={jarea(2)} pdej={jperim(2)}       $ logic input inverter
Cwa     a     vss   {20*0.2f*cap_scale*wire_scale}    $ 20 um to the logic
Cwy     y     vss   {0.15f*cap_scale*wire_scale}
.ends logic_load

* ---- supply
Vdd     vdd   0     {vdd}

* ---- bench clocks and reset
Vck0    sck0   0    pulse(0 {vdd} 0     28.3p 28.3p 34.2p 125p)
Vck180  sck180 0    pulse(0 {vdd} 62.5p 28.3p 28.3p 34.2p 125p)
Rck0    sck0   ck0    50
Rck180  sck180 ck180  50
Vrst    srst   0    pwl(0 0 0.325n 0 0.375n {vdd})
Rrst    srst   rst_n  50

* ---- data, PRBS7 bits 40 to 75
Vdata   sdata 0     pwl(0 0 {tx+125p-14.15p} 0 {tx+125p+14.15p} {vdd} {tx+500p-14.15p} {vdd}
+       {tx+500p+14.15p} 0 {tx+625p-14.15p} 0 {tx+625p+14.15p} {vdd} {tx+750p-14.15p} {vdd}
+       {tx+750p+14.15p} 0 {tx+875p-14.15p} 0 {tx+875p+14.15p} {vdd} {tx+1000p-14.15p} {vdd}
+       {tx+1000p+14.15p} 0 {tx+1250p-14.15p} 0 {tx+1250p+14.15p} {vdd} {tx+1875p-14.15p} {vdd}
+       {tx+1875p+14.15p} 0 {tx+2000p-14.15p} 0 {tx+2000p+14.15p} {vdd} {tx+2125p-14.15p} {vdd}
+       {tx+2125p+14.15p} 0 {tx+2625p-14.15p} 0 {tx+2625p+14.15p} {vdd} {tx+3000p-14.15p} {vdd}
+       {tx+3000p+14.15p} 0 {tx+3375p-14.15p} 0 {tx+3375p+14.15p} {vdd} {tx+3500p-14.15p} {vdd}
+       {tx+3500p+14.15p} 0 {tx+3750p-14.15p} 0 {tx+3750p+14.15p} {vdd} {tx+3875p-14.15p} {vdd}
+       {tx+3875p+14.15p} 0 {tx+4125p-14.15p} 0 {tx+4125p+14.15p} {vdd} {tx+4375p-14.15p} {vdd}
+       {tx+4375p+14.15p} 0)
Rdata   sdata  d      50

* ---- clocks
Xclocks ck0 ck180 rst_n ck8_0 ck8_180 ck4_0 ck4b_0 ck2_0 ck2b_0
+ ck4_180 ck4b_180 ck2_180 ck2b_180 ckw vdd 0 rx_clocks

* ---- device under test
Xdut    d  ck4_0  ck4b_0  ck2_0  ck2b_0  q0  q1  q2  q3  vdd  0  deser4

* ---- clock loads
Xs0a    ck8_0    vdd 0  slicer_clock_load
Xs0b    ck8_0    vdd 0  slicer_clock_load
Xs0c    ck8_0    vdd 0  slicer_clock_load
Xs0d    ck8_0    vdd 0  slicer_clock_load
Xs1a    ck8_180  vdd 0  slicer_clock_load
Xs1b    ck8_180  vdd 0  slicer_clock_load
Xs1c    ck8_180  vdd 0  slicer_clock_load
Xs1d    ck8_180  vdd 0  slicer_clock_load
Xd0b    ck4_0    ck4b_0    ck2_0    ck2b_0    vdd 0  deser_clock_load
Xd0c    ck4_0    ck4b_0    ck2_0    ck2b_0    vdd 0  deser_clock_load
Xd1a    ck4_180  ck4b_180  ck2_180  ck2b_180  vdd 0  deser_clock_load
Xd1b    ck4_180  ck4b_180  ck2_180  ck2b_180  vdd 0  deser_clock_load
Xd1c    ck4_180  ck4b_180  ck2_180  ck2b_180  vdd 0  deser_clock_load

* ---- output loads
Xl0     q0  vdd 0  logic_load
Xl1     q1  vdd 0  logic_load
Xl2     q2  vdd 0  logic_load
Xl3     q3  vdd 0  logic_load

.control
set num_threads=1

* ---- state kept across runs
setplot const
compose bits values 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0
let supply     = 0
let half       = 0
let tclk_s     = 0
let shift_s    = 0
let setup_pass = 0
let setup_fail = 100p
let hold_pass  = 0
let hold_fail  = 100p
let bit_errors = -1
let trial      = 0

* ---- buffered clock edge
tran 1p 0.45n
meas tran vsup find v(vdd) at=10p
let const.supply = vsup
let const.half = vsup/2
meas tran tbuf when v(ck8_0)=$&half rise=3
let const.tclk_s = tbuf - 250p
alterparam tclk = $&tclk_s

* ---- trials
* Trial 0 runs the data as placed. Trials 1 to 5 halve the largest passing
* delay of the data (setup), trials 6 to 10 the largest passing advance (hold).
while trial < 11
  let const.shift_s = 0
  if trial gt 0
    let const.shift_s = (setup_pass + setup_fail)/2
  end
  if trial gt 5
    let const.shift_s = -(hold_pass + hold_fail)/2
  end
  alterparam shift = $&shift_s
  reset
  tran 1p 4.55n

  * words released by the first five ck2 rising edges after 1.6 ns
  meas tran tword when v(ck2_0)=$&half rise=1 td=1.6n
  let last = floor((tword - 175p - tclk_s - 122.5p)/125p + 0.5)
  let errors = 0
  let word = 0
  while word < 5
    let tsample = tword + 250p + 500p*word
    let first = last - 3 + 4*word
    meas tran vq0 find v(q0) at=$&tsample
    meas tran vq1 find v(q1) at=$&tsample
    meas tran vq2 find v(q2) at=$&tsample
    meas tran vq3 find v(q3) at=$&tsample
    let errors = errors + (abs(vq0 - supply*bits[first])   gt half)
    let errors = errors + (abs(vq1 - supply*bits[first+1]) gt half)
    let errors = errors + (abs(vq2 - supply*bits[first+2]) gt half)
    let errors = errors + (abs(vq3 - supply*bits[first+3]) gt half)
    let word = word + 1
  end

  if trial eq 0
    let const.bit_errors = errors
  end
  if trial gt 0
    if trial lt 6
      if errors eq 0
        let const.setup_pass = shift_s
      else
        let const.setup_fail = shift_s
      end
    else
      if errors eq 0
        let const.hold_pass = -shift_s
      else
        let const.hold_fail = -shift_s
      end
    end
  end
  let const.trial = trial + 1
end

* ---- results
let setup_margin_ps = setup_pass*1e12
let hold_margin_ps  = hold_pass*1e12
echo "bits_checked = 20"
echo "bit_errors = $&bit_errors"
echo "setup_margin_ps = $&setup_margin_ps"
echo "hold_margin_ps = $&hold_margin_ps"
.endc
.end
