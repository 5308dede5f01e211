Magic layout script: a procedure named switch
=============================================

The first run of the ns_switch6 script printed "can't use non-numeric string as
operand" for every device and wrote a block with select lines, tracks and taps but
no transistors. The script had a procedure called ``switch`` that placed one device.
It replaced the Tcl command of the same name, which the kit's device generator uses
inside ``magic::gencell``. The generator printed each error and returned, so the
script went on.

The procedure is now ``place_switch``. You should give the procedures of a layout
script names that no Tcl or Magic command has (``switch``, ``box``, ``label``,
``select``), and read the log of every run. The extraction and LVS of signoff catch a
missing device, and ``scripts/layout_png.py`` shows one at a glance.
