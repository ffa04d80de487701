Reference current spread from uneven drain voltages
===================================================

The reference forces the low ladder tap across a resistor of the filter's kind through two matched
nmos devices (one diode-connected on the tap, one driving the resistor) and a pmos mirror. With the
first sizes (mirror l=80n and 4 fins, nmos l=80n and 2 fins) the two branches saw drain voltages far
apart, so the copied tap voltage was up to 10 mV short. The reference current times rscale over VDD
then spread from 8.3 to 11.3 uA/V over the corners and the passive crossings, against the few per cent
that the loop bandwidth budget allows.

The devices were resized to a lower current density (mirror 12 fins, nmos 8 fins, both l=80n), which
brings the sum of the pmos and nmos gate voltages close to VDD less the tap and so evens out the drain
voltages. Measured at the pump's output (pump bench, trim 6, VMID), Icp·R1/VDD is now within 1 % of
its tt value at ss_hot and ff_cold. At the crossings it moves by -5.0 % (ss, -40 C), +2.9 % (ff,
125 C, 0.665 V), -7.3 % (ss with R and C -20 %) and +3.9 % (ff with R and C +20 %). The low end is
the reference at its highest current density, where the drain voltages part again.
