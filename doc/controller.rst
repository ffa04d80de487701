Controller
==========

The controller is not built yet. This page holds the rules that its RTL and its bench must keep. It is
clocked by the reference and has an APB3 register port on the same clock. Reset is asserted
asynchronously and released through a two-flop synchroniser in each clock domain (ref and fb), so that
the fb-domain flops are defined before fb runs.

Sequence
--------

The sequencer runs bias settle (64 reference cycles), preset to VMID (32), a six-step binary band
search, the gain measurement, the trim computation, loop closing and lock detection.

The band search counts prescaler pulses (eight for every fb cycle) in a window of 32 reference cycles at
VMID. A count above the target sets the bit under test. After the sixth step both neighbours of the final
code have been counted, and the one nearer the target is kept. Codes 0 and 63 are accepted when the
target lies between their VLO and VHI counts, otherwise search_fail is set and the outputs stay gated.

The gain measurement counts 256 reference cycles at VLO and at VHI. The trim is the code for which
(8 + trim) times the count difference is nearest the TARGET register's constant.

Lock detection
--------------

Lock needs 64 consecutive reference cycles with neither early nor late set and with the running
difference of ref and fb counts at zero. Values from the fb domain are sampled on the falling edge of ref.

While locked is low, the difference is cleared on every reference cycle in which early or late is set.
Without this, a loop that closes with fb more than half a reference cycle late (or that slips one cycle
during acquisition) pulls its fb edge across the sampling edge and leaves the difference at -1 for good,
so lock is never asserted. Once locked is asserted the difference is no longer cleared, and a value of
plus or minus 2, or four consecutive cycles outside the window, is loss of lock (sticky unlock).

The detector gives early (dn still high about 150 ps after fb) and late (up still high about 150 ps after
ref) in their own timing. Both are retimed to ref by two flops before use.

Watchdog
--------

A watchdog in the fb domain counts fb cycles since the last change of a reference marker and raises
ref_lost after 16 fb cycles without one. The marker toggles on the falling edge of ref once every fourth
reference cycle. A marker toggled every cycle aliases when fb runs near 125 MHz (half the reference),
which a ring near 3.0 GHz at M = 24 reaches during the band search, and ref_lost then rises with the
reference present. With one toggle every fourth cycle the alias sits at 31.25 MHz, below any reachable
fb rate. In lock the marker changes every four fb cycles, well inside the 16-cycle limit.

ref_lost asynchronously clears pump_en (vctrl holds), locked and out_en and drives the ref_lost pin.
STATUS keeps it sticky. When ref returns, the sequencer restarts from the band search.

Cases the bench must hold
-------------------------

=============================================  ==========================================================
Case                                           Expected
=============================================  ==========================================================
cold start, initial fb error across -4 to 4 ns  lock within the cold-start limit at every start phase
one cycle slip during acquisition               lock asserted after the slip
fb leading ref by 1 ns after lock               early set, unlock after four cycles
fb near 125 MHz with the reference running      ref_lost stays low
reference stopped for 2 us and restored         ref_lost, pump_en low, restart, lock
1 % frequency offset, vctrl stuck               lock never asserted
band search ending at code 0 or 63              kept when the target lies between its VLO and VHI counts
=============================================  ==========================================================
