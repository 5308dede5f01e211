Preamp: the pair's gate-drain capacitance tripled the noise bandwidth
=====================================================================

A thick-oxide pair of W/L 160 a side (two 40 um by 0.5 um devices) gave the preamp an open-loop
bandwidth of 2.45 MHz at tt, inside the 2 to 3 MHz of the plan. The noise bench still gave
469 uV at ss_hot, 453 uV of it from the preamp (``signoff sim signoff/notch_stripe.toml noise
--corner ss_hot``), against a limit of 300 uV.

Cause
-----

XP and XN float during a conversion. Each side of the pair has about 24 fF from gate to drain,
so the output feeds back onto its own input through a capacitive divider of about 24 fF over
0.46 pF. With a gain of 48 the loop gain of that path is about 2.4. It lowers the gain from
the bus to the outputs and widens the bandwidth of that path by the same factor of 3.4, to
8.6 MHz at tt. The noise of the pair and the loads reaches the latch through the same path,
and the input-referred noise grows with the square root of its bandwidth. The open-loop
bandwidth that the stability bench printed did not show it.

Fix
---

Two dummies of half the pair's width (MN1 and MN2) have their gates on XP and XN and their
drain and source on the opposite output. Their overlap capacitance matches the pair's
gate-drain capacitance and cancels its feedback. The pair is halved to W/L 80 a side, which
halves the capacitance to neutralise and leaves the auto-zero window 20 mV narrower, and the
common-mode reference was raised by the same amount. The loads are 2 um long to bring the
bandwidth back into 2 to 3 MHz.

The stability bench now prints ``bw_hz`` as the -3 dB frequency from the ramp to OUTP - OUTN in
the conversion state, which includes this feedback, and ``bw_open_hz`` from XP - XN to the
outputs. The bandwidth is 2.13 MHz at ss_hot and 2.79 MHz at ss_cold, and the noise at ss_hot
is 277 uV.

The same feedback misled the drift bench, which refers the change of XP - XN to the input
through the gain from the bus to XP - XN. Before the neutralisation that gain was 0.124 near
balance, where the bench takes XP - XN before and after the bright line, but 0.295 across the
full-scale bright step, which rails the outputs and so removes the feedback. The bench now
takes its gain from a 2 mV dip of the bus near balance and prints the bright-step gain beside
it. With the dummies in place the two agree within 6 % (0.374 and 0.396 at ff_cold, 85 C).
