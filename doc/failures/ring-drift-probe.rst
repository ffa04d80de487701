Drift probe that stopped the ring
=================================

The drift case first probed the ring at the opposite end with vtrack at the calibration preset and
30 mV either side. For a calibration at 0.665 V and 125 C run at 0.735 V and -40 C, the lower probe
(0.309 V) stopped the ring, because the footer is far below its threshold when cold, and the run was
repeated until it failed. The ring at the preset itself ran 37 % slow there.

The search now starts at the calibration preset, allows a stopped ring, steps by an assumed slope
of 10 per volt in log frequency, then takes a secant step, and reads the gain at its last point.
