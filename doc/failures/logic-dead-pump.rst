Dead pump that can lock
=======================

The case for the acquisition bound needs a plant that never meets the lock rule. A pump that
delivers nothing was the first choice, and it is not such a plant. With no pump, vctrl is left to
the ring's leakage, so a ring that closes near the target stays near it or sweeps slowly through
it, and fb's phase can stay inside the window for 64 cycles.

The bench's plant alone was swept at tt, M = 24, band 10, with fb placed 0.5 ns after the
reference at closing and the ring closing 0 to 1 % fast in 201 steps, over 600 cycles (model,
2026-12-21). On the generated parameters (leakage 416 nA, vctrl falling 23 mV/µs) 10 closings kept
fb inside the window for 64 to 101 cycles. On the parameters copied from the model bench runs of
commit cc6029c (leakage near zero, so the ring holds its closing frequency) 16 closings did, for up
to 227 cycles. Either would assert lock, and the case would have passed or failed on where the band
happened to land.

The case now crosses the pump's up and down currents, so that every correction has the wrong sign
and vctrl runs to a rail within a few cycles. Swept the same way over 41 rings from 1 % slow to
1 % fast for 4096 cycles, no closing kept fb inside the window for more than one cycle, on either
set of parameters.
