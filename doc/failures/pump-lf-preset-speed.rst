Preset too slow to charge C1
============================

The first force switches of the filter (16 fins, l=40n) and the preset multiplexer (16 fins) put about
3 kOhm between the ladder tap and the 17 pF of C1. A step from VLO to VHI had not settled 85 ns later
(0.619 of vdd against 0.64 at tt, 0.579 at ss_hot), against 32 reference cycles (128 ns) that the
controller gives a preset.

Both switches now have 64 fins with l=20n. The same step settles to 1 % in 59 ns at tt and 75 ns at
ss_hot, and VHI to VMID to within 2 mV in 52 ns and 69 ns. The larger switches leak 0.3 nA with 0.1 V
across them at ss_hot, which is negligible against the ring's own current on vctrl.
