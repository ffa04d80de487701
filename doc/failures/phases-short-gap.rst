Non-overlap gap short of its nominal
====================================

The first phase generator closed each NOR's feedback through two inverters after the delayed phase.
The least gap at the buffered outputs (phi1d falling to phi2 rising) was 21.7 ps at tt with no
mismatch, against 30 ps nominal. That left 15 ps at ff_cold under mismatch with no margin.

The feedback line now has four inverters, the first three of one fin. The least nominal gap is 33 ps
at tt, 47 ps at ss_hot and 25 ps at ff_cold.
