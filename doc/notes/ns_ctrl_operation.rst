Conversion controller
=====================

ns_ctrl (``rtl/ns_ctrl.sv``) runs one line of the slice at a time. It sets the switch
state, drives the auto-zero and sampling phases, counts the ramp in 11-bit Gray code,
captures each channel's count in the offset and the signal conversion, and subtracts the
two. The six codes of a line are restored to column order and leave one per clock while
the next line selects and resets. A 10-bit LFSR picks the DCS state of every line.

Ports
-----

============================ ===== =====================================================
Port                         Dir   Use
============================ ===== =====================================================
clk, rst_n                   in    25 MHz clock, asynchronous active-low reset
line_start                   in    starts a line when sampled high while idle
dcs_en                       in    0 holds the identity permutation (state 0)
cmp[5:0]                     in    comparator outputs, channel order
raw                          in    1 sends the raw signal count instead of the difference
phaz, phr, phs, sel[5:1]     out   phases and switch state
ramp_rst, ramp_run           out   ramp generator controls
cmp_en                       out   latch clock enable for ns_clkdrv
dout[10:0], dcol[2:0]        out   code and its column
dvalid, uflow, oflow         out   code strobe and range flags
============================ ===== =====================================================

The parameter ``SIGNAL_CLOCKS`` (N below) sets the signal conversion. It is 1072 in the
product, 168 in the convert and power benches and 112 in the supply bench. Every output comes
from a flip-flop that the reset clears, and ``dout[10]`` is always 0 because codes are clamped
to 1023.

Line timing
-----------

Edges are the rising clock edges counted from the one that samples ``line_start`` high
(edge 0). An output listed at edge k changes at that edge.

=============== ============================ ===========================================
Output          Rises at edge                Falls at edge
=============== ============================ ===========================================
sel1 to sel5    0 (the line's state)         held until the next line starts
phaz            4                            42
phr             4                            40
phs             4                            118 + N (246 with N = 128)
ramp_rst        42 and 93                    45 and 118
ramp_run        45 and 118                   93 and 118 + N
cmp_en          44 and 117                   92 and 117 + N
dvalid          120 + N (248)                126 + N (254)
=============== ============================ ===========================================

``cmp_en`` runs one edge ahead of the decisions that the conversions count, because the
latch clock driver (ns_clkdrv) takes it at the falling edge and passes the rising edges that
follow. The latch therefore decides at edges 45 to 92 and 118 to 117 + N only, and its
clock idles low (stage 1 in reset) through the select, auto-zero and transfer phases. The
captures at edges 93 and 118 + N read the last decision, which the latch's static second
stage holds while the clock is stopped.

While ``ramp_rst`` is high the ramp must sit at its start (VREF - 24 LSB), and while
``ramp_run`` is high it rises one LSB per clock. With both low (idle and auto-zero) it sits
at VREF. A line takes 120 + N clocks. ``line_start`` is ignored while a line runs, and a
high level at edge 120 + N starts the next line there, so you can hold it high for lines
back to back.

Counting and results
--------------------

Count k belongs to the decision that the latch takes at edge 45 + k in the offset conversion
(k = 0 to 47) and at edge 118 + k in the signal conversion (k = 0 to N - 1). That decision
reaches the controller one edge later, so ``cmp`` is sampled at edges 46 + k and 119 + k. A
channel captures the Gray count of the first edge at which its ``cmp`` is sampled high, and
``cmp`` is ignored outside these edges. The release comes three edges ahead of count 0, so the
preamp has 120 ns to leave its auto-zero state before the decision of edge 45. A
channel that never trips holds the last count of the window. At edge 119 + N the six
results and the line's state move to the output buffer.

=========================================== ======================= ======= =======
Case                                        Code                    uflow   oflow
=========================================== ======================= ======= =======
normal                                      signal - offset         0       0
difference below 0                          0                       1
difference above 1023                       1023                            1
high at count 0 in either conversion        clamped difference      1
no trip in either conversion                clamped difference              1
raw = 1                                     signal count, clamped   below   below
=========================================== ======================= ======= =======

With ``raw`` high, ``uflow`` marks a channel that is high at count 0 of the signal
conversion, and ``oflow`` one that does not trip there or whose count is above 1023.
``raw`` is read when the results move to the buffer, and ``dcs_en`` at the line start.

Switch state
------------

The LFSR implements x^10 + x^7 + 1. It shifts left, takes bit 9 XOR bit 6 as its new bit,
resets to 0x0FF and steps at every line start. With ``dcs_en`` high the line's state is
the stepped value mod 6, which takes the states 1, 3, 2 and 0 on the first four lines after
reset. Over the 1023-line period, states 1 to 3 occur 171 times and states 0, 4 and 5
occur 170 times.

===== ============= ===========================================
State Select lines  Channel that reads columns 0 to 5
===== ============= ===========================================
0     sel1, sel4    0 1 2 3 4 5
1     sel2, sel4    2 3 4 5 0 1
2     sel3, sel4    4 5 0 1 2 3
3     sel1, sel5    4 5 2 3 0 1
4     sel2, sel5    2 3 0 1 4 5
5     sel3, sel5    0 1 4 5 2 3
===== ============= ===========================================

Registers
---------

================================ ============ ===========================================
Register                         Bits         Content
================================ ============ ===========================================
position                         8 (N = 128)  edge in the line, last edge when idle
count, gray                      11 + 11      ramp count, binary and Gray
lfsr, line_state                 10 + 3       LFSR and the state of the running line
offset_count, signal_count       6 x 2 x 11   Gray captures
offset_tripped, signal_tripped   6 + 6        first trip seen
buffer_code, under, over, state  6 x 12 + 3   output buffer
draining, drain_column           1 + 3        output sequence
================================ ============ ===========================================

``yosys -p "read_slang rtl/ns_ctrl.sv; synth -top ns_ctrl; stat"`` gives 1509 cells.
Mapped onto sg13g2_stdcell with ``dfflibmap`` and ``abc`` (typical library) it is 1733
cells, of which 294 are flip-flops.

Co-simulation in ngspice
------------------------

``rtl/ns_ctrl_cosim.sv`` wraps ns_ctrl for d_cosim under Icarus.
``make ctrl`` builds ``build/ctrl/ns_ctrl_cosim.vvp``, with the 168-clock signal conversion that
the convert and power benches use. It also builds ``build/ctrl/ns_ctrl_cosim_112.vvp`` with the
wrapper's ``SIGNAL_CLOCKS`` set to 112, and ``build/ctrl/ns_ctrl_io_112.sp``, a copy of
``spice/ns_ctrl_io.sp`` that loads it. The supply bench converts codes near 64 and uses this
shorter line of 232 clocks. A bench that includes ``benches/line.sp`` sets ``signal_clocks`` to
the image it includes. d_cosim maps the first node of an
instance's vector to its top bit, so the nodes go in this order:

======= ===================================================================
Vector  Nodes, first to last
======= ===================================================================
inputs  clk rst_n line_start dcs_en raw cmp0 cmp1 cmp2 cmp3 cmp4 cmp5
outputs phaz phr phs sel1 sel2 sel3 sel4 sel5 ramp_rst ramp_run cmp_en
======= ===================================================================

The wrapper prints one log line at every line start and one for every code:

.. code-block:: text

   ns_ctrl: line state 1
   ns_ctrl: col 0 code 50 uflow 0 oflow 0 state 1

The state in a code line is the state of the line that produced the code.

Benches use the subcircuit ``ns_ctrl_io`` in ``spice/ns_ctrl_io.sp``:

.. code-block:: text

   xctrl CLK RSTN LINE_START DCS_EN RAW CMP0 CMP1 CMP2 CMP3 CMP4 CMP5
   + PHAZ PHR PHS SEL1 SEL2 SEL3 SEL4 SEL5 CMPEN DVDD VSS ns_ctrl_io

The wrapper sends every output inverted, ``cmp_en`` included as the last bit (bit 0) of the
output vector. The inputs pass through ``adc_bridge`` at DVDD/2 and the outputs through
``dac_bridge`` (100 ps edges) onto kit inverters on DVDD (sg13g2_inv_2 for PHAZ,
sg13g2_inv_1 for the others and for CMPEN). CMPEN is therefore high at the operating point
and falls when the reset reaches the outputs. The controller's outputs change 0.3 ns after the clock crosses DVDD/2, plus the
buffer delay. Note the following when you write a deck:

* The deck must ``.include sg13g2_stdcell.spice`` and run ``make ctrl`` first.
* RSTN must be low at the start of the run or pulse low before the first line, because
  the controller's flip-flops stay unknown until reset.
* signoff inlines the subcircuit and replaces ``$ROOT`` with a link to the Icarus image in
  the run folder, and the log lines reach ``run.log`` on lines of their own. In a plain
  ``ngspice -b`` run outside signoff, a log line can follow a progress message on the same
  line, so search for ``ns_ctrl:`` anywhere in a line.

Tests
-----

The testbench ``benches/ns_ctrl_tb.sv`` runs a 1072-clock and a 168-clock controller, each
on the real-number slice model (``ns_slice_model`` with its six comparators) and the bench
ramp ``ns_ramp_model``. The pixel buses sit at 1.5 V through reset and step down by n + 0.5
LSB at edge 94, which gives code n. The channels carry offsets of -3.75, 4.25, -0.75, -8.75,
1.25 and -10.75 LSB and decision delays of 5.0 to 6.5 ns, with no noise. Because every
threshold then lies a quarter LSB from a count, the testbench predicts each trip from the
offset and the step, and it fails a case whose threshold falls within 0.05 LSB of a count.
The model's clock is gated by ``cmp_en`` as ns_clkdrv gates the latch clock (taken at the
falling edge), so every code case runs with the clock stopped outside the conversions.
While the LFSR runs through its period, the comparators are held high and the model's clock
is stopped.

You run it as the sign-off bench does with ``make logic`` (``scripts/logic_bench.py``, which
works in ``$SIGNOFF_DIR`` or ``build/logic``) or with
``signoff sim signoff/notch_stripe.toml logic --corner tt``. It prints ``failures = N``, the
number of failed checks, and ``unknown_outputs = N``, the number of output ports with an X or
Z bit when every port of both controllers is checked in reset and again after it. The script
prints nothing for either figure and exits non-zero when the compile fails, vvp exits
non-zero, or a summary line is missing, garbled or disagrees with the count of failed cases.
The bench takes about 60 to 75 CPU-seconds, most of it in the frame.

=========================== ======================================================
Case                        Checked
=========================== ======================================================
reset                       every output known in reset and after it, phases,
                            ramp controls, cmp_en and dvalid, identity state
two lines                   codes restored with their own line's state while the
                            next line runs in another state, each code at edge 0
                            to 5 of the next line
full scale                  1023 on every column, so that the channels with
                            offsets of -8.75 and -10.75 LSB trip at 1039 and 1037
range ends (N = 1072)       -1 gives 0 with uflow, a trip at 1024 to 1039 keeps
                            its code, above 1023, high at count 0, no trip
offset conversion ends      high at count 0, no trip
dcs_en low                  state 0 and codes in column order
raw                         raw signal counts and their flags
line states                 1, 3, 2, 0 after reset
staircase                   columns at 37 + 181 k, restored in all six states
frame                       256 lines of pseudo-random codes, every code, flag and
                            capture checked
captures                    each channel's Gray offset and signal capture after
                            every line
Gray count                  the count after every edge of every line, one bit
                            changing per step
line timing (N = 168)       every output after every edge of one line, and the
                            gated clock at exactly the 216 counted edges
LFSR                        1023 distinct values, the x^10 + x^7 + 1 sequence and
                            its state mod 6, spread 170/171/171/171/170/170
unknown outputs             no output X or Z at any clock after reset
=========================== ======================================================

``tests/test_ctrl_rtl.py`` runs the same testbench with an 8-line frame (``+frame_lines=8``),
and then the wrapper in a plain ngspice deck with ideal bridges, where it checks the port
order, the phases and the twelve log lines of two lines, once with the default image and once
with the supply bench's 112-clock image. ``tests/test_logic_bench.py`` checks the script's
summary parser and its exit paths, and runs the reset cases alone (``+reset_only``). With
``+no_reset`` added, both controllers stay unreset and the known answer is 48 unknown outputs
(2 controllers, 12 ports, 2 checks) and 16 failed checks.

The planted fault ``lfsr_tap`` (``tests/faults/lfsr_tap.patch``) moves the LFSR's feedback
tap from bit 6 to bit 7, which gives x^10 + x^8 + 1 with a period of 42 from the reset value.
On a patched copy the bench printed ``failures = 5``: the LFSR case failed its sequence,
period, return and spread checks (42 distinct values, states 0 to 5 taken 416, 120, 124, 363,
0 and 0 times), and the staircase met only four of the six states in 30 lines.
