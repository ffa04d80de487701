Varactor roll-off at VMID when cold
===================================

With the footer, the stage high level is vdd and the varactors (nmos, gate on the stage node, source
and drain on vctrl) invert while vdd - vctrl exceeds their threshold. The local gain is flat below
about 0.45 of the supply and falls above it. With lvt devices VMID fell on that roll-off at 0.665 V
and -40 C (2.47 GHz/V at VMID against 3.01 GHz/V on the flat part, band 21 at tt), but on the flat
part at 0.735 V and 125 C, where the threshold is lower and VMID lies further below vdd. The first
full tt run of the ring bench gave drift_margin = -0.70: the gain at VMID moved by 25.5 % between a
calibration at 0.665 V, -40 C and operation at 0.735 V, 125 C (band 29, M = 16). The gain over VMID
plus or minus the landing error also moved by 33 % at tt.

Shorter varactors (40 nm and 20 nm) and the body on vctrl moved the roll-off by less than 10 mV. A
gate coupled through a capacitor and biased at 0.85 or 0.95 of the supply flattened the curve, but
drew 160 to 300 nA from vctrl. The varactors are now slvt devices, whose threshold lies about 60 mV
lower, which places VMID on the flat part at both ends of supply and temperature. In the ring bench
at tt the largest change of the gain at VMID between calibration and operation came down from 25.5 %
to 10.8 % (drift_margin from -0.70 to 0.28), and the change over VMID plus or minus the landing error
from 33 % to 12 %, with the same level shifter. With the final ring the tt figures are 0.34 and
10.5 %. This is the only device in the IP that is not lvt.
