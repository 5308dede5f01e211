Column layout: wiring on the preamp outputs
===========================================

The extracted column carries 26 to 27 fF of wiring on each preamp output, against the 5 fF
that the preamp schematic estimated before its wire loads were removed. The largest parts of
OUTP's 27 fF are 5.9 fF to OUTN, 5.5 fF to the substrate and VSS, 3.5 fF to the pair's
common source and 3.2 and 2.8 fF to XN and XP. OUTP and OUTN run side by side in the four
channels between the auto-zero row and the latch, and each reaches the latch through a
Metal3 riser down the column.

At tt the stability bench gives a bandwidth from RAMP to the outputs of 1.43 MHz on the
extracted column against 2.64 MHz on the schematic, which now has no wire load at all
(``signoff sim signoff/notch_stripe.toml stab --corner tt``, with and without
``--schematic``). The phase margins hardly move (90.6 deg and 90.0 deg against 91.5 deg and
87.5 deg), and the decision delay row holds with margin. The plan asks for 2 to 3 MHz at
every corner, so the preamp must be sized for the drawn load, or the output lines spread
apart and shortened. The couplings to XP and XN are nearly equal on each output, so their
Miller parts cancel to within 0.4 fF.
