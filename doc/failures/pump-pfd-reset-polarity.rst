Detector held in reset
======================

The first detector netlist took the AND of both flops from a NOR of their active-low outputs and then
ran it through three inverters to the reset gates. The reset was therefore active whenever up and dn
were not both high, and both flops stayed in reset from the first time point: up and dn never rose.

The delay after the NOR is now one slow stage and one driver, an even number of inversions. Up and dn
now overlap for about 50 ps at tt.
