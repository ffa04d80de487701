Band landing at slow and cold
=============================

At the slow process, -40 C and 0.665 V, a crossing that the specification's ranges allow but that
sign-off does not run, the ring bench gives band_landing = -36.9 mV. Coverage and overlap hold there
(1.35 to 10.5 GHz, 308 %). The landing error is 200 MHz, and the bands near 4 GHz reach only 146 to
156 MHz between VMID and VHI while they reach 510 to 550 MHz between VLO and VMID.

The cause is the varactor threshold, which rises at -40 C while VHI stays at 0.65 of the supply. The
stage node then never rises a full threshold above vctrl near VHI, so the varactor barely inverts there
and the upper half of the control range is nearly flat. Enlarging the varactor would mend the crossing
only with some 60 % more gain, which is already 11 GHz/V at ss_hot.

This case is open. The mend proposed is to couple each varactor gate to its stage node through an
ideal capacitor and bias it near 0.85 of the supply through a resistive divider, which centres the
varactor transition on VMID at every temperature. A trial on an earlier version with 40 nm varactors,
at ss_hot, moved the ratio of the reach above VMID to the reach below it from 0.41 to 0.65.
