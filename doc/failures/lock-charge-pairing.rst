Filter charge paired with the wrong cycle
=========================================

The sign check of the ten-cycle transistor run reads the filter charge a quarter period ahead of
each reference edge and pairs every change with the phase offset of the same edge. A reference edge
less than a quarter period after the start of the run has no reading ahead of it. Its reading was
dropped but its offset was kept, so every charge was compared with the offset of the edge before it.
The first reference edge lands that early whenever the second fb edge of the start run comes before
5 ns, and a mixed run of lagging and leading cycles was then judged on the wrong cycles.

The offsets are now dropped together with the readings. A test with alternately lagging and leading
cycles, whose first reference edge is 0.8 ns into the run, requires the check to pass with the charge
following each cycle and to fail with it reversed.
