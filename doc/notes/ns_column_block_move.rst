Column layout: moving the finished block
========================================

The first version of ``layout/ns_column.tcl`` drew the column downwards from y = 0 and then
lifted the whole block onto y = 0 with ``select area`` and ``move``. DRC then reported M5.d
(Metal5 area) and M5.c1 (Via4 endcap) at the Via4 that joins PR to the bottom plate of CS',
and the reported height was 227 um instead of 165 um. Four of the five capacitor instances,
which share one generated cell, had stayed where they were, so the via landed on no plate.

The script no longer moves anything. The column's top edge is at y = 0 and the block lies
below it, which also puts its CH pin at the same coordinates as the CH pin of ns_switch6 when
the switch block sits on top of the column. You should read the printed size of every run,
because a layout that moved only in part can still pass LVS by chance.
