.. ===========================================================================
.. design_notes.rst   design failures met, with cause and fix
.. ===========================================================================

====================
elbrx design notes
====================

Each note records a failure met while the slice was built, its cause and the fix now in the design. Figures come from schematic runs at the typical corner unless a note says otherwise.

1 Channel
=========

1.1 Delay lines of 50 ohm made the fit non-causal
   The route's even mode is 58 ohm, and with 50 ohm delay lines the reflection at the receive pins moved 3.6 ns ahead of time zero once the delay was taken out, so S33 fitted to only −15 dB. The delay is now a coupled line with the route's own even- and odd-mode impedances (two odd-mode T lines of 50.8 ohm returning through a shared T line of 4.06 ohm, all of the same delay).

1.2 A DC-enforced fit distorted the constant term
   ``enforce_dc`` left a flat error of 0.05 on S33. The DC point is now fitted as ordinary data, with log-spaced points below 100 MHz for the skin corner.

1.3 A 40 GHz fit band left a feedthrough term
   The fit carried a −44 dB instantaneous copy of the input on S21. The band was extended to 60 GHz, which brings it to −66 dB.

1.4 The fit did not converge with 20 complex pole pairs
   It ran 100 iterations without converging. The fit uses 18 pairs and raises an error when it does not converge.

1.5 The transmitter's operating point charged the coupling capacitors to its first level
   The whole pattern was offset by one level (+81 mV mean at the pins). The sources now start at zero differential, so the capacitors charge to the common mode alone.

2 Slicer
========

2.1 Threshold hysteresis of about 90 mV
   The floating tail node kept the last decision's charge through precharge. The tail is now precharged to vdd.

2.2 Charge kick of the DAC switches
   Every branch node that swung each cycle dumped about 70 aC into an integrating node, about 3.5 LSB whatever the bit's weight, so the codes were not monotonic. Current devices now sit on the integrating nodes with their switches in the source.

2.3 Offset from a code-dependent load
   Switching bias lines, or sign nodes tied to one side, loaded one integrating node more than the other, which gave tens of mV of offset. The clock is now gated per side and both sides stay biased.

2.4 Hysteresis from the NAND latch load
   The SR latch's input capacitance depends on its state. Two-inverter buffers now drive the latch.

2.5 Plain two's complement could not balance
   A 256-unit branch on one side against up to 255 units on the other read code −1 above +0.4 V, because a few ps of clock-path delay outweighed 1 LSB of a 320 µA branch. The DAC went to sign-magnitude steering.

2.6 Slow decision from DAC drain capacitance
   The binary DAC put 38 fins of drain on each integrating node, about half of its capacitance, and the decision on 11 mV took 46 ps at tt against 35 ps at ss. See 2.7 for the rework.
