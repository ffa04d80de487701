Band check judged by frequency rather than counts
=================================================

The logic bench's first check of the chosen band took the fastest band above the target, by the
plant's ring frequency at VMID, and its slower neighbour as the only right answers. At M = 24 the
tt parameters put band 10 0.3 MHz above 6.0 GHz, well inside one search count (23.4 MHz). The
controller counted it at the target, not above it, kept bands 9 and 10 as its pair, and chose
either correctly, while the check accepted only 10 and 11. The check passed on the design only
because the count happened to favour 10.

The check now asks that the chosen band's VMID frequency be the nearest to the target within two
counts, which is what the search can promise. A controller that always kept the fast neighbour
still fails it by 75 to 200 MHz at M = 17, 22 and 24.
