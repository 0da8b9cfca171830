* ============================================================================
* junction.inc   source and drain junction geometry per fin
* ============================================================================
* The kit's cards are bulk FinFET models whose junction capacitance stays zero
* until a device is given ASEJ, ADEJ, PSEJ and PDEJ. Every device in netlist/
* takes them from the functions below, by its fin count.
*
* Geometry from the kit's design rules, with fins running horizontally:
*   FIN.S.1     fin pitch                 27 nm    height of one fin's diffusion
*   GATE.S.1    contacted gate pitch      54 nm
*   GATE.W.1    gate length               20 nm
*   GATE.ACTIVE.EX.2  diffusion past gate 25 nm minimum
* A diffusion between two gates is 54 - 20 = 34 nm long. A device's end
* diffusion runs to the diffusion break under the next (dummy) gate, so it is
* 34 nm long as well, which also clears the 25 nm extension rule.
*
* Every device is one finger of nfin fins. Its end diffusion has the area
* nfin x 34 nm x 27 nm and the perimeter of its far edge, nfin x 27 nm, and of
* its two 34 nm ends. The edge along the gate is left out, as the model's
* gate-edge term covers it. A diffusion shared by two stacked devices of the
* same flavour and fin count lies between two gates: it is counted once, on
* one of the two, with only its two ends as perimeter, and the other device
* gives that terminal zero. Devices drawn as several fingers would share
* diffusions between fingers as well, which is not credited here.
* ============================================================================
.param fin_pitch   = 27n
.param gate_pitch  = 54n
.param gate_length = 20n
.param diff_length = {gate_pitch - gate_length}
.param jinner      = {2*diff_length}

.func jarea(n)  {n*diff_length*fin_pitch}
.func jperim(n) {n*fin_pitch + 2*diff_length}
