Duty cycle offset of the /2 output
==================================

The /2 output first had a duty cycle of 51.0 % at tt. The output comes from one flop, so its high time
is one input period plus the difference of its falling and rising delays. The slave pass gate of the
flop passes a high level more slowly than a low one, and the output fell 1.9 ps later after its clock
edge than it rose.

The output buffer was made asymmetric to take this up: its first inverter has a pull-up of three fins
against two, and its second a pull-down of seven fins against five. Rise and fall delays from the
clock now agree within 0.1 ps at tt, and the worst of 20 mismatch seeds is 50.35 %.
