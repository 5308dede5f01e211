Column layout: gate contact of narrow long devices
==================================================

The latch holds four devices of W 0.15 um and L 0.5 um (MK1, MK2 on VSS and MP1, MP2 on
DVDD). Drawn by the kit's generator with a gate contact, each gave two M1.b errors (Metal1
space 0.145 um against 0.18 um): the Metal1 of the gate contact comes too close to the
widened Metal1 over the drain and source contacts, which the generator draws for any finger
narrower than its contact. Moving the contact to the bottom, changing the contact coverage
or drawing the diffusion metal short did not remove the error. The same width at L 0.13 um
is clean.

``layout/ns_column.tcl`` now draws such devices (finger under 0.3 um, length over 0.3 um)
without the generator's gate contact and adds its own above the cell: the gate poly is
extended by 0.45 um, and a 0.16 um contact with its own Metal1 pad sits 0.22 um above the
generator's poly end. The extraction sees the same device, and LVS still compares its width
and length. If the latch's sizes change, the rule in the ``device`` procedure picks the
devices that need this.
