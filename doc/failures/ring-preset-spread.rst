Ring preset from a ladder tap
=============================

The footer was first driven at its preset from a tap of the supply ladder. The footer then works
near its threshold, because the ring must still be able to run 60 % faster once the tracker opens
it, and the ring's speed at a fixed gate voltage followed the threshold and the supply. In a first
sizing (a 20-fin footer and a 4 fF bank unit) band 32 ran at 8.64 GHz at ff_cold and 3.13 GHz at
ss_hot with the gate at 0.7 of the supply (2.8:1), and the bank would have had to span more than
4:1 to cover 4.0 to 6.0 GHz at every corner.

The preset is now the gate voltage of a diode in the bias block carrying a copy of the reference
current, a quarter of the footer's width and of the same length. The footer then carries four times
a current that follows vdd over rref, and the ring's speed at the preset follows that current over
its load. In the ring bench, band 0 at VMID runs at 7.29 GHz at ss_hot and 9.00 GHz at ff_cold
(1.23:1) and band 63 at 2.01 and 3.68 GHz (1.83:1), where the difference is the passive spread of
the bank capacitors.
