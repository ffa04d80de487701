Pair delay of an edge whose partner fell after the run
======================================================

The phases bench stopped at tt with every wire load doubled: the fifth falling edge of phi2 in the
window crossed half vdd at 2.3962 ns, 4 ps before the run's end, and phi2d's fall behind it at about
2.405 ns was never simulated. The nearest phi2d fall was then the one before, which also answered the
fourth phi2 edge, and the measure stopped on an edge of phi2d that seemed missed (make wireload-phases,
schematic, 2026-12-23). At wire = 1 the same edge crossed just after the end of the window.

Fix: a last reference edge within half a period of the run's end that shares its partner with the edge
before it is left out. Any other shared partner still stops the measure as a missed edge. The tt run
at wire = 2 then gives delays of 8.96 to 9.13 ps from the same data (hand run of the measure on the
failed run's waveform).
