Settling runs stopped by a longer maximum step
===============================================

The settling runs of the lock bench (detector, pump, filter, bias and tracker on transistors, the
ring and dividers behavioural) took about 800 time steps a reference cycle, almost all at their 5 ps
maximum, although the detector and pump switch for a few hundred picoseconds of each 4 ns cycle.
90 % of their CPU went to loading the matrix, mostly the kit's BSIM-CMG model, at 3.2 Newton
iterations a step.

A longer maximum step alone stops Newton. On copies of the lock bench's first settling deck at tt
(2026-12-21, all other settings as the bench writes them), a 20 ps or 50 ps maximum stopped with a
time step too small at 1.57 ns, the first fb edge, with trapezoidal or Gear integration, with
xmu = 0.5, with 0.15 fF or 1 fF on the node that ngspice named (the reference driver's inner node),
and with the reference driven by a source, when ngspice named the force driver's inner node instead.
A 10 ps maximum stopped 15.4 ns in, and 8 ps 54.7 ns in at tt and 1.5 ns in at ff_cold. Looser
Newton tolerances (abstol 1e-11, vntol 1e-5, reltol 2e-3) left the iterations a step unchanged. The
cause inside the kit's model was not found.

What serves is a tighter truncation error: with trtol = 1 (seven times tighter than the default) the
step shrinks ahead of each edge, and a 20 ps maximum then ran the whole 525 ns deck at tt, ss_hot and
ff_cold. Every fb-minus-ref error of the 130 cycles lay within 1.5, 1.1 and 0.4 ps of the 5 ps runs,
the held cycles were the same at ss_hot and ff_cold and one fewer at tt, where the error entered the
80 ps window one cycle later (151.5 against 147.5 ns). The Newton iterations fell by 29 % at tt and
37 % at ss_hot. At ff_cold, started from given voltages at the tighter charge tolerance (1e-17), the
steps stayed near 5 ps and the iterations rose by 3 %. trtol = 2 with 20 ps stopped 78 ns in at tt,
and trtol = 1 with 40 ps at 1.5 ns.

The settling decks now try trtol = 1 with 20 ps first; a run that stops goes on to 5 ps at the same
charge tolerance and the default trtol, then down the ladder as before
(doc/failures/lock-transistor-time-step.rst). A run started from given voltages begins at 1e-17 and 5 ps
with the default trtol, as before: at ff_cold the 20 ps step saved nothing there, and at the ss, -40 °C
crossing (lock bench, `--corner ss_hot --at temp=-40`, 2026-12-21) the first settling run stopped at
1e-17 and 20 ps, 178 ns in, and went on at 5 ps. In the CI check run of commit d6534b7, which kept trtol
= 1 at 5 ps, the ff_cold settling runs took 655,055 and 225,111 Newton iterations (2,183 and 734 s),
against 439,630 and 142,387 with the default trtol at 5 ps (lock bench at ff_cold, 2026-12-21): at 5 ps
the tighter truncation error only adds steps, so each rung now carries its own. The runs of the whole
loop keep the default trtol: their steps are set by the ring, not the maximum.