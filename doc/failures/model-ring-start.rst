Ring start in the measurement runs
==================================

The model bench first started every ring with uic, one stage at zero and the regulated ground
(vgnd, 1 pF of decoupling on a footer that acts as a current source) at a seed. The stages' start
pulls vgnd down, and it recovers with a time constant near a nanosecond, so the period crept by up to
50 % over the first 25 cycles. A frequency read after three settling periods was wrong by tens of per
cent, and the tracker sweep read the ring slower 20 mV above the tracker preset than at it. Starting
vgnd at its settled value did not cure it: with uic the devices' own nodes start at zero, and a restart
from a ring's final state still jumped by 1 % and crept back over ten periods.

Each ring now starts from the saved state (every node of the ring and both outputs) of the nearest
ring measured before, same band and vtrack first, and the transient starts from an operating point
that holds those nodes (no uic), so the devices' internal nodes start consistent with them. A ring
restarted from its own state continues its period within 0.02 %. Rings are read over their last
periods and repeated, from the state they reached, until the first and second half of those periods
agree within 0.1 %. A first limit of 0.03 % failed settled rings, because at fifty steps a period the
period itself wanders by about 0.05 % from cycle to cycle.
