Unchecked /2 periods in the gating run
======================================

The gating run of the phases bench also checks the /2 output periods between the out_en windows, but
each enabled stretch was shorter than the stop latency that the check skips after every rising edge of
en. The stretches came to 0.15 ns, -0.33 ns and 0.28 ns, so not one period was compared and the count of
ratio errors was zero by construction. It was found by a synthetic test of the check.

The en windows were moved apart so that every enabled stretch lasts 1.1 to 1.35 ns after the latency, and
one to two whole /2 periods are compared in each. The falling edges of en keep their two positions in the
output cycle.
