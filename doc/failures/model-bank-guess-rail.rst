Bank guesses below zero with VMID low on the ladder
===================================================

The model bench sizes each bank run from a guess of the ring's frequency range off VMID, 1 - 1.5 s to
1 + 1.2 s of the frequency at VMID, with s the distance from VMID as a share of vdd. With VMID at
0.40 to 0.43 of the regulated top (0.24 V), the run at vctrl = vdd lies 0.67 of vdd away, the low end of
the guess came out at -34 MHz, and the bench stopped at ff_cold ("bad frequency guess", model bench by
hand on the working tree, 2026-12-23). The low end is now held at 0.25 of the frequency at VMID, and the
bench ran through at ff_cold.
