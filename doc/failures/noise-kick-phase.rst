Kick phases read against the wrong edges
========================================

The first impulse-sensitivity run kicked one ring and ran a second, unkicked ring beside it, and read each
kick's phase from the unkicked ring's edges. The kicked ring had by then been moved by all the kicks before,
up to 31 ps or a fifth of a cycle at 6 GHz, so the later kicks were put at the wrong phase. The mean of Γ read
-0.36 against -0.12 with the phases taken from the kicked ring itself.

Later the phase was read where the kick node crossed vdd/2. Once the ring took a footer on its ground, the
stage nodes swing between the ring supply (0.34 V at tt) and vdd, so that level lay at the bottom of the
swing, and kicks near it moved the crossing itself: the phases of five kicks collapsed onto 0.005 of a
cycle and a quarter of the cycle went unsampled.

The phase is now read from the kicked ring's own latest rising crossing of the kick node at the middle of
its swing, measured over the cycles before the first kick, and a run whose kicks leave more than a tenth of
the cycle unsampled fails.
