Share of cycles inside the window that could not tell ripple from a walk
=========================================================================

The first cut of the present lock rule asserted lock after 64 slip-free cycles of which at least 40
lay inside the window. On the tt plant at M = 16, ±17 mV of 5 MHz supply ripple keeps 43 % of the
cycles outside the window (supply_ripple), so a block holds about 37 inside on average and a cold
start under that ripple locked only when a block happened to gather 40. A lower share would have
let ripple lock, but a loop 0.1 % fast spends about 32 cycles inside after each time its fb edge
passes the sampling edge at tt and about 46 at ss_hot, whose window is 185 ps, so no share could
separate the two at every corner. A drift gate of 32 cycles after a relock also showed out_en
rising again with vctrl stuck at 0.1 %.

A frequency error walks the phase out of the window on one side only, while ripple flags early and
late in turn. Lock now needs at least 33 of the 64 cycles inside and the early and late cycles to
differ by at most 16 (LEAN_CYCLES). The ripple cases lock at 4.355 µs, as without ripple, and
frequency_offset still never locks. A walk slow enough to cross the whole 257 ps window within one
block (about 0.1 % at tt) can still be taken for lock once during the relock, for 32 cycles in the
run, and stuck_control_drift bounds every such stretch at LOCK_CYCLES + DRIFT_LATENCY cycles
(logic bench of commit 0551b4c, model).
