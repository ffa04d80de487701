Band landing lost at the slow corner
====================================

With 2400-fin varactors at 40 nm, the ring covered 4.0 to 6.0 GHz at every corner, but band_landing
failed at ss_hot. The landing error is set by the largest band step near 6 GHz (about 400 MHz there,
so 220 MHz with the search count), and it must be reached between VMID and VHI by the bands near
4.0 GHz, where that reach was only 140 MHz. Two effects worked together. A fixed varactor gives a gain
that falls with the square of the frequency, and the 40 nm device carries a fixed overlap capacitance
of about a quarter of its full swing, which loaded every band and forced large bank steps to keep the
range. Its curve is also flat near VHI, because the stage node rises only about 0.25 V above vctrl there.

The varactors are now 160 nm long. Their fixed share drops from about a quarter to a fifteenth of the
swing, so the bank unit could be cut from 7.0 to 5.5 fF and the varactor swing doubled for the same
range, which leaves the bands near 4 GHz enough reach above VMID (34 mV of margin at ss_hot). The
price is a high gain, 3.6 to 11 GHz/V at VMID over the bands that lock, against the 1.5 to 2.5 GHz/V
that the loop was first planned for.
