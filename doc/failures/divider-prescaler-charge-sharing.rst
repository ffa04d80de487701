Charge sharing into the floating prescaler node
===============================================

With the hold delays in place, the prescaler still failed below about 5 GHz. While the clock is high
the first flop's stage-one node (x1) floats low whenever its pull-down is off. Two stack nodes
shared charge into it. The PMOS stack node between the data devices and the clock device charged to
vdd and reached x1 when a data device turned on, and the NMOS node between the q2 and mc devices kept
charge from an earlier cycle while mc was low. x1 rose to about 0.3 V, and over a long clock-high
phase stage two discharged slowly through it, so q1 rose without a clock edge.

The clock PMOS now sits next to x1, and in the pull-down the mc device is next to x1 with the q2
device below it. Because mc changes only once or twice a program cycle, the node behind it no longer
reaches x1 while the prescaler runs at one modulus. The prescaler now divides correctly from 1 to 20
GHz at every corner.
