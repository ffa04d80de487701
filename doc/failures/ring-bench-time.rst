Ring bench over the run time limit
==================================

The first full ring bench at tt, one ring and the bias block in each deck and vctrl stepped through
the three presets, had not finished after the 30 minutes that sign-off allows a bench, with two
ngspice processes. Each deck held 83 transistors, of which 42 were the static bias block, at 1 ps
steps over some 75 ring periods, and the slow bands of this wide-range ring run to 530 ps a period.

Each deck now holds one ring for every control voltage, all fed by the one bias block, so the bias is
simulated once for three rings and the run lasts 25 periods of the slowest ring instead of 75. The
three headers share vstarve, whose ripple stays within a few millivolts, far below what moves the
header's drop. This cut the device-steps of a band by about a third.
