Run B's lag taken up by the detector's first pulse
==================================================

Run B places ref's first edge one period before fb's second edge, 40 ps early, so that fb lags and
the pump must correct. Because the first fb period is short, ref's first edge also lies ahead of
fb's first edge, and the detector pairs the two into an up pulse. In the sign-off run of the lock
bench at tt with the tracker (schematic) that pulse was 188 ps wide. Its charge, through R1 and C2,
sped the ring up by enough to bring fb's second edge within 2 ps of ref, and the loop then sat near
its static error (offsets of 2.2 to -12.7 ps over the ten judged cycles). The spread of offset stayed
under the 20 ps that the correction fit needs, so the correction read undecided, locked read 0, and
the model's slope comparison had no run figure to compare with.

Run B now holds pump_en low until midway between fb's first edge and ref's second edge, so that the
start-up pairing moves no charge, and the first judged cycle sees the intended lag.
A scratch run of run B's deck from that sign-off run with this change, stopped after three judged
cycles, gave offsets of 27.1, 26.3 and 22.2 ps and 24 ring cycles in each fb cycle (tt, schematic).
The full ten-cycle run with the change has not been made yet.
