Mode control too late for the prescaler at the rail
===================================================

At the crossing of ss models, 0.665 V and -40 °C with R and C +20 % (`--corner ss_hot --at temp=-40`),
the divider bench counted every ratio right at VHI but missed three frames at the rail, with vctrl and
vtrack at vdd and the ring at 22.33 GHz. S = 7 counted 22 ring cycles between fb rises, and at S = 6 one
frame between falls and the frame between rises counted 16. The same figures came from the bench runs at
commits cc6029c and 3d3a0a3, and the rail deck of that run, repeated with more nodes saved, reproduced them.
Every figure below is from the schematic, in that rail deck or in decks made by the bench's own code for
that crossing, run on ngspice on 2026-12-21.

The prescaler divides correctly at 22.33 GHz at either modulus (S = 8 and S = 0 counted right). The fault
is in the loop that ends a swallow count. When the count reaches zero, mc falls 42.0 ps after pre rises,
and flop 1 of the prescaler takes the mode at the ring edge 52.4 ps after pre rises. x1 had risen only to
0.37 V at that edge, so q1 rose 24.5 ps after its clock edge in place of 10.3 ps. Flop 2 then missed q1,
and pre rose 15 ps late as a 24.5 ps pulse. Ring cycles are not lost there, but the late pre edge is the
one that raises fb when S = 6, so fb rose only 14.8 ps before the reload edge (30.6 ps in a normal reload)
and the swallow counter missed its load, which left the next frame at /2 throughout. When S = 7 the late
edge is the reload edge itself, so mc rose too late for the first cycle of the new count and the /3 cycles
moved by one prescaler cycle.

The timing scales with the ring period, because pre rises 37 ps after the clock edge that sets q1 and mc
falls 42 ps after pre. The same divider counted every ratio right with vtrack at 0.553 V (20.15 GHz),
where mc fell 19.8 ps before the deciding edge and x1 had reached 0.70 V.

The mend found buffers pre from q1 in place of q1d, which takes two inverters out of the loop. It was
tried on copies of the decks only. In the failing rail deck mc then falls 22.7 ps before the deciding edge, x1 is at 0.70 V there, and every ratio counts
right. The divider delay at the rail fell from 108.5 to 95.4 ps, q1 answers its clock edge in 11.3 ps in
place of 10.3 ps under the added load, and the divider's supply power over the S = 8 frames is unchanged
(70.65 and 70.63 µW). The flop inputs still come from q1d, q2d and q1n, so the hold delays of the
prescaler are kept.

With the mend, rail decks made by hand for tt (24.75 GHz), ss_hot (18.41 GHz) and ff_cold (32.33 GHz)
also counted every ratio right, with mc falling 23.2 ps (tt) and 31.9 ps (ss_hot) before the deciding
edge.

The mend went into spice/prescaler.sp together with the doubled-load mend of the prescaler and the
program counter (doc/failures/divider-rail-doubled-load.rst), and every bench that holds the divider
ran again. With it the divider bench at this crossing, on a scratch clone of commit 43e4760 with the
two mended cells (2026-12-22), counted every ratio at VHI and at the rail (ratio_errors 0 and
ratio_errors_rail 0, ring at 22.33 GHz, divider delay 90.8 ps).

The rail setting itself lies far beyond what the loop can reach at this crossing. With vctrl at vdd and
vtrack at its preset the band runs at 7.33 GHz, and the worst drift case of the ring bench needs vtrack at
0.393 V (9.5 GHz), while the bench's rail setting puts vtrack at vdd (22.3 GHz). The controller holds the
tracker at its preset until lock, so acquisition reaches vdd on vctrl only.
