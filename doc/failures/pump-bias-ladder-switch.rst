Preset taps pulled down by the ladder switch
============================================

The preset ladder carries 0.35 mA, and its power-down switch was first a pmos of 32 fins. The kit's
devices are weak in the linear region (about 5.7 kOhm for one pmos fin with full gate drive), so the
switch dropped 59 mV at tt. VMID came out at 0.449 of vdd and the reference tap at 0.137 of vdd instead
of 0.15, and the drop moved with corner.

The switch now has 192 fins, which drops about 1.5 % of vdd. The switch is kept at the top of the
ladder because the error it leaves is then a ratio (Rswitch over the ladder), which is what the
low reference tap needs, whereas a switch at the bottom would add an offset of its own drop to every
tap.
