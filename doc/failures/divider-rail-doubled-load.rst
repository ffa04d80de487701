Divider lost its /3 and its reload at the rail with doubled wire loads
======================================================================

With every wire load doubled (``signoff sim signoff/mahclk.toml divider --corner CORNER --at wire=2``
on a clean clone of commit b6278bd, 2026-12-21), the divider bench stopped at all three corners in its
rail run. The frames it counted did not follow the swallow counts (16 ring cycles in every frame at
tt with the ring at 22.7 GHz; 17, 15 and 16 at ss_hot; 24, 24, 23, 18 and 16 at ff_cold), so a reload
fell within two ring cycles of a scheduled count change and the bench could not judge the run. At
VHI every ratio counted right.

The rail deck of tt, made by the bench at commit 43e4760 and run again with more nodes saved
(schematic, ngspice, 2026-12-22), showed two paths too slow for a 44.1 ps ring period:

1. Prescaler flop 2. At /3 flop 2 takes q1 through the three inverters of the hold chain. From its
   clock edge q1 rose in 12.6 ps, q1d 15.1 ps later and q1n fell 7.1 ps after that, which left x2 9 ps
   of the low half-cycle. x2 reached 0.36 V by the next clock edge, q2 never rose, and the prescaler
   stayed at /2 with mc high.
2. Swallow reload. With the prescaler mended alone, the counts ran 24, 24, 23 and then 17 and 16 in
   every frame: fb rose only 17.9 ps before the pre edge that loads the swallow counter, after the
   program counter's clock buffers, a flop, the two-input end-of-count decode and two buffers into
   5.6 fF, and the count was never loaded again.

The mend, in spice/prescaler.sp and spice/progcnt.sp:

- Prescaler: the q1 and q2 output stages from 2 to 3 fins, the hold-chain inverters from 1 to 2 fins
  (q1d from 2 to 3) and the x2 pull-up from 2 to 3 fins, since the doubled wire loads, not the gates,
  set these delays; and pre buffered from q1 in place of q1d (doc/failures/divider-mode-control-rail.rst).
  The hold chain keeps its two and three inverters. In the rail decks at wire = 2, x2 crosses
  mid-supply 9.3 ps before its clock edge at tt (period 44.1 ps), 11.2 ps at ss_hot (60 ps) and 7.3 ps
  at ff_cold (33.3 ps); at /3 x1 does so 8.6 ps (tt) and 6.9 ps (ff_cold) before its edge.
- Program counter: the end of count is registered. A fifth flop, set by the reset, takes the state
  before 0001 (q2 and not q1), so fb is two inverters (3 and 8 fins) behind a flop, in place of a flop,
  the decode and two inverters (2 and 5 fins). The decode now has a whole pre cycle. fb rises 29.8 ps
  before the loading pre edge at tt, 38.9 ps at ss_hot and 23.0 ps at ff_cold, at wire = 2.

With both, the rail decks at wire = 2 counted every ratio right at the three corners (the bench's own
decks of commit 43e4760 with the two cells replaced). The divider bench at wire = 1, on a scratch
clone of commit 43e4760 with the two cells (2026-12-22), counted every ratio at VHI and at the rail at
tt, ss_hot, ff_cold and the ss, -40 °C crossing, with divider delays of 78.1, 104.5, 60.5 and 90.8 ps
(93.8, 125.6 and 73.6 ps at the three corners before) and a divider supply power over the S = 8 frames
at VHI of 37.6, 29.6, 53.2 and 25.2 µW; the previous cells' power was not run again for comparison.
The bench runs of the committed cells at both wire loads are in doc/wireload.rst.
