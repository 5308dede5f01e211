Frame testbench: line states one line late
==========================================

The first run of the order bench on a copy with the planted ``dcs_state`` fault reported code
errors in lines of state 1 and 2, where the switch map that it had just extracted showed every
channel on its own bus. The codes were right for the state before. ``ns_frame_tb`` counts a
line at each rise of PHAZ, and PHAZ also rises at time 0, from unknown to the reset value
of the controller. The testbench therefore counted one line too many and filed each line's
codes under the state of the line before. On a sound switch block every state gives the same
codes, so the error did not show there.

The testbench now counts a rise of PHAZ only while ``rst_n`` is high. With the fault the order
bench reports errors in states 3, 4 and 5 only (SELH5 high), as the fault predicts, and the
flat-field checks that every state appears with switching and only state 0 without it read the
right states. The line count also sets the DNL sweep's level, which was one line late as well.
