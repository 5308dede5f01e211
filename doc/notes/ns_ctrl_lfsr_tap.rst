Moved LFSR tap that stays maximal
=================================

With the feedback tap moved from bit 6 to bit 2 of the LFSR (x^10 + x^3 + 1), the first
testbench still passed. It found 1023 distinct values, the 171/170 state spread and even
the expected states 1, 3, 2 and 0 of the first four lines, since the reset value 0x0FF
makes bits 2 and 6 equal for the first steps. x^10 + x^3 + 1 is the reciprocal of
x^10 + x^7 + 1 and is maximal as well, so period and spread cannot tell the two apart.

The testbench now steps a reference x^10 + x^7 + 1 register beside the controller through
the whole period and compares every value and its state mod 6, which fails 1016 of the
1023 lines with the moved tap. A tap moved to bit 5 (x^10 + x^6 + 1) gives 62 distinct
values and fails the period check too.

The planted fault ``lfsr_tap`` takes bit 7 (x^10 + x^8 + 1), a slip of one in the tap index.
That polynomial is (x^5 + x^4 + 1)^2, and a step-by-step run of the register from 0x0FF
returns after 42 steps. No state lies on a longer cycle, so the period check fails from any
reset value.
