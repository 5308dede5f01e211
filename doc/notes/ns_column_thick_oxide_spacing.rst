Column layout: thick gate oxide between small hv devices
=========================================================

The first DRC run of the column reported TGO.e (ThickGateOx space under 0.86 um) and
TGO.f (ThickGateOx width under 0.86 um) between the auto-zero switch MS1, its dummy MD1 and
the neutralising device MN1, which sat 0.3 to 0.4 um apart. The same run reported Act.b once
MS1 and MD1 grew to L 0.6 um.

Magic writes the ThickGateOx layer of each generator cell on its own, grown 0.27 um around
the device's diffusion, and bridges gaps under 0.86 um only inside one cell. Two hv devices
in separate cells therefore get two oxide regions with a narrow gap between them, which the
kit's deck flags, while the same devices drawn in one cell would have been merged.

Each hv row of ``layout/ns_column.tcl`` now places its devices with a diffusion gap between
0.21 um (Act.b) and 0.54 um, so that the oxide regions of neighbours overlap and merge in the
flattened layout. Devices further apart than 1.4 um are also legal. A change of a device's
length moves its diffusion edges, so you should check these gaps again after any resize of
the switches or the pair.
