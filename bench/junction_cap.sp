* junction_cap: drain capacitance of one device with and without junction areas
* ============================================================================
* junction_cap.sp   drain capacitance with and without junction areas
* ============================================================================
.include "$PDK_ROOT/asap7/models/ngspice/7nm_TT.pm"

* ---- devices under test, gate and source grounded
* The drain sits at 0.35 V, mid-rail, and carries a 1 V AC source, so the
* imaginary part of its current over omega is the drain capacitance.
Vdj     dj    0     dc 0.35 ac 1
Vdn     dn    0     dc 0.35 ac 1
Nwith   dj    0     0     0    nmos_lvt  nfin=10 asej={jarea(10)} psej={jperim(10)} adej={jarea(10)} pdej={jperim(10)}
Nbare   dn    0     0     0    nmos_lvt  nfin=10

.control
set num_threads=1
ac lin 1 1g 1g
let drain_with_ff    = -imag(i(vdj))/(2*pi*1e9)*1e15
let drain_without_ff = -imag(i(vdn))/(2*pi*1e9)*1e15
print drain_with_ff drain_without_ff
.endc
.end
