Column: full-scale gain of the drawn column
===========================================

With the first drawing of ns_column, the full-scale line read about 991 for a bus step of about
999 LSB at every corner at 85 C (7.0 to 8.6 LSB, CI run of 41b5edf, extracted column), and the
88.5 LSB step of convert read one code short at ff_cold. The schematic read 0.06 LSB at tt.

Cause
-----

PR floats through both conversions and holds XN through CS'. Any capacitance from a node that
moves with the signal (CH or PS) onto PR moves PR, and XN with it, in the same direction as XP,
so the signal path loses the fraction c / C(PR) of its gain. The extraction gave 1.43 fF from PS
to PR and 0.18 fF from CH to PR against about 206 fF on PR. Most of the 1.43 fF came from the
bottom plates of CS' and CS, which sat next to each other on Metal5 with a 0.8 um gap, and from
the PS riser, which ran 0.35 um from the edge of CS' on Metal4. The couplings of PS and RAMP
onto the XP and XN lanes differed by a further 0.2 fF. Together they predict a gain 0.88 % low
(8.8 LSB at 1000 LSB), which is what the line showed.

Fix
---

- The capacitors are stacked CS', CX, CS, CR, CR', so that the plate of CS' has only VREF's
  plate beside it, and CS and CR are neighbours for the gain ratio.
- PS runs down the left edge on Metal3, 3 um clear of the plates of CS' and CX, and reaches CS
  through a Metal5 strap drawn like RAMP's strap through CR.
- Sr (MSR) and its dummy are 1 um long, which halves the coupling between the CH and PR strips
  of Sr. PR's line is the first of the sample channel.
- A Metal5 trim pad of 1.64 x 2.5 um under the XP lane adds about 0.15 fF from PS to XP, the
  size of the 0.19 fF that still couples CH and PS onto PR.

The extracted couplings then predict a gain error below 0.01 %. The full-scale line reads
999 for 998.94 LSB (0.06 LSB) at tt and 85 C with the extracted column (``signoff sim``, bench
fullscale).
