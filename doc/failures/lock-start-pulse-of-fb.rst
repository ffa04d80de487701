Lock bench counted from a start pulse of fb
===========================================

With the program counter's end of count registered (doc/failures/divider-rail-doubled-load.rst), the
lock bench's transistor run B counted 23 ring cycles in its first judged fb cycle and 24 in the other
ten at tt, ss_hot and ff_cold with doubled wire loads (``make wireload-lock`` on a clean clone of commit
4cb6d7f, 2026-12-22), so locked was 0 although the loop held its count and corrected with the right
sign (slope 60.8 µV/ps, r² 0.993 at tt).

Runs A and B start every divider node at 0 V. The new end-of-count flop is a set flop, and from 0 V it
settled high, so fb rose 12 ps into the run (run A at tt, rerun with the divider's nodes saved) although
no count had ended. The swallow counter, whose state 0 V reads as 15, then ran down to 0 before the
first reload, which left the cycle after the first real end of count at /2. run B placed ref from the
fb edges after 0.3 ns, as meant, but judged the counts from the second fb edge of the whole run, which
was the first real one.

Every fb edge of runs A and B is now taken from 0.3 ns on (FB_EDGES_FROM_S in mahclk/lock.py), in
placing ref, enabling the pump and judging the counts alike. The same run B data then count 24 ring
cycles in all ten judged fb cycles at the three corners. tests/test_lock.py has the case.
