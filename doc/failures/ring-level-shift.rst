Ring output stuck with the footer
=================================

With the footer in place the stages swing between vgnd and vdd, and vgnd sits at 0.3 to 0.4 V
depending on the corner and on vtrack. The first cut kept the old taps and output drivers, whose
nmos sources sit on vss. A low stage then still turned the tap's nmos partly on, the tap and the out
driver never crossed mid-rail, and out stopped toggling after a few cycles while the stages went on
oscillating. The bench read such rings as too slow or stopped.

The taps were moved to vgnd and a skewed inverter (three-fin pmos, one-fin 40 nm nmos) shifted tap3
to a full swing. That held at the three corners with the tracker at its preset, but not in a drift
case at the ss process, 0.735 V and 125 C, where the tracker had lowered vtrack and vgnd rose to
0.40 V. The skewed inverter's nmos was then on as well, its output reached only 0.52 V, and out
missed edges while the ring ran at 5.1 GHz.

Tap3 now drives an inverter through a 5 fF capacitor, and a 40 kohm resistor from that inverter's
output to its input holds it at its own threshold, so the level of vgnd no longer matters. A first
try with 10 fF and 200 kohm settled over 2 ns, and through the small load change on tap3 the ring's
frequency drifted by 0.6 % over 20 cycles after the start. With 0.2 ns the ring settles in about six
cycles, as it did with the skewed inverter.
