Mismatch of the conversion
==========================

``make mismatch`` runs the convert bench at tt with five fixed-seed mismatch draws of the whole
slice (``sweeps/mismatch.toml``) and writes this record from the run folders
(``scripts/mismatch_record.py``). The run below was stopped after the nominal run and the first
draw, to leave the machine's cores to the CI run, so draws 2 to 5 have no figures yet. It ran on
the commit that moved the ramp step to the release, with ns_column and ns_switch6 extracted and
the other cells as schematics.

The error is the code after offset subtraction less the bus step d, both in LSB. With mismatch
the bench pixels differ too, so each column's step d differs from its nominal value.

.. list-table::
   :header-rows: 1

   * - Run
     - Column
     - Channel
     - d (LSB)
     - Code
     - Error (LSB)
   * - nominal
     - 0 to 5
     - 2, 3, 4, 5, 0, 1
     - 16.49, 16.49, 52.45, 52.45, 88.41, 88.41
     - 17, 17, 52, 52, 88, 88
     - 0.51, 0.51, -0.45, -0.45, -0.41, -0.41
   * - draw 1
     - 0 to 5
     - 2, 3, 4, 5, 0, 1
     - 16.32, 4.19, 46.29, 50.19, 78.32, 83.31
     - 16, 4, 45, 50, 77, 83
     - -0.32, -0.19, -1.29, -0.19, -1.32, -0.31

Draw 1 misses the 1 LSB that the specification sets for the nominal run at tt on two channels
(0 and 4). The offset subtraction removes each channel's offset, so an error beyond the
quantisation points at a gain difference between a channel's signal and ramp paths (design note
"Column: the drawn signal path is weaker than the ramp path").
