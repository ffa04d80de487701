Prescaler flop input changing inside the clock edge
===================================================

The first prescaler fed each flop output straight into the stage-one gate of the other flop. A TSPC
output that falls does so as soon as the clock starts to rise, while the stage-one clock PMOS of the
next flop is not yet off. The stage-one node then rose partway, the stage-two node discharged
partially and the output flipped in the middle of the clock-high phase. At tt the divider counted /2
in place of /3 between 8 and 12 GHz.

Every flop input is now taken two or three inverters behind the flop outputs (q1d, q2d, q1n), which
gives the hold time that the clock edge needs. The prescaler divides correctly from 1 to 20 GHz at
tt, ss_hot and ff_cold with a pulse-driven input.
