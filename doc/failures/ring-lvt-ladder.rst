LVT varactors with the presets placed lower
===========================================

In this attempt the ring's three varactors (Nvar1 to Nvar3 in spice/ring.sp) are nmos_lvt devices of 23
fins at 160 nm, with the gate on the stage node and source and drain on vctrl. The footer regulates the
ring's ground and every stage still rises to vdd, so each varactor inverts while its stage is above
vctrl plus its threshold, and the gain falls once vctrl comes within about a threshold of vdd. With the
lvt threshold, VMID at 0.50 of the supply lies on that roll-off at 0.665 V and -40 °C
(doc/failures/ring-varactor-rolloff.rst). Here the varactors stay lvt at the same size and the preset
ladder in spice/bias.sp is moved down instead. Three ladders were run, and the third ladder's resistors
are given below (rl6 stays 700 Ω above vhi). Each run named below is a ring or pump bench run (``signoff
sim signoff/mahclk.toml``) on a clone of this design with the change applied, made on 2026-12-22. The
run folders are not kept.

======  ============  ============  ============  ===============
Tap     Share before  Second share  Third share   Resistor below
======  ============  ============  ============  ===============
vhi     0.65          0.65          0.65          rl5, 460 Ω
vfour   0.55          0.41          0.42          rl4, 100 Ω
vmid    0.50          0.36          0.37          rl3, 230 Ω
vlo     0.35          0.20          0.255         rl2, 210 Ω
vtap    0.15          0.15          0.15          rl1, 300 Ω
======  ============  ============  ============  ===============

The ladder keeps its 2 kΩ and the header still takes about 1.5 % of the supply. vtap, which sets ILSB,
and the 0.05 step from VMID to vfour for the gain count are unchanged. The pump bench's presets in
mahclk/pump.py follow the new shares. VHI is unchanged, and so is VHI_SHARE in mahclk/divider.py.

Where the gain is flat
----------------------

Two ring bench runs at the ss, 0.665 V, -40 °C crossing (`--corner ss_hot --at temp=-40`) with lvt
varactors located the roll-off. Band 16 averaged 2.04 GHz/V from 0.20 to 0.35 of the supply, 1.92 GHz/V
from 0.35 to 0.49 and 1.05 GHz/V from 0.49 to 0.64. With the old ladder the same crossing gave a
landing margin of -49.1 mV, drift_margin -1.00 and kv_flat_pct 84.8 (run q0-sscold), and tt gave
-0.02 mV, -0.83 and 43.5 (run q0). A first ladder with VMID at 0.35 (vlo 0.20, vfour 0.40, vhi 0.65)
met every figure at the crossing, ss_hot and ff_cold (runs q1-sscold and t1), but the tt run stopped
in the drift cases, where the tracker's sweep at the 0.665 V, -40 °C end did not converge (gmin and
source stepping both failed). Moving VMID to 0.36 converged there. The cause was not traced.

Second ladder
-------------

Ring bench, 2026-12-22, runs t2 (tt), t2-corners (ss_hot, ff_cold) and t2-sscold (the crossing, ss at
0.665 V and -40 °C).

=========================  =====  ======  =======  ========
Figure                     tt     ss_hot  ff_cold  crossing
=========================  =====  ======  =======  ========
f_low_ghz                  2.486  1.946   3.390    1.677
f_high_ghz                 8.915  8.046   10.447   7.257
overlap_pct                337    198     642      157
landing_margin_mv          52.2   33.1    72.8     36.3
drift_margin               0.592  0.370   0.565    0.370
kv_flat_pct                5.9    10.1    3.6      11.4
ring_leak_vmid_na          0.68   0.63    0.75     1.06
kv_vmid_min_ghz_per_v      2.08   2.07    2.31     2.21
kv_vmid_max_ghz_per_v      4.67   4.40    5.10     4.83
=========================  =====  ======  =======  ========

VLO and VHI were 0.1311 V and 0.4226 V at ss_hot and 0.1460 V and 0.4707 V at ff_cold, so the pump's
sink and source keep at least 0.12 V. Every ring figure holds, and against the slvt ring the least
landing margin rises from 14.3 to 33.1 mV and the least drift_margin from 0.073 to 0.370, while
kv_flat_pct at the crossing falls from 23.1 to 11.4. The gain at VMID reaches 5.10 GHz/V at ff_cold,
above the 4.5 GHz/V for which the loop was trimmed.

The pump bench then ran once at ss_hot and ff_cold (run p2).

=====================  ======  =======
Figure                 ss_hot  ff_cold
=====================  ======  =======
phase_error_ps         61.01   39.74
spur_dbc               -64.78  -35.72
window_errors          0       0
pump_mismatch_vlo_pct  27.06   18.32
pump_mismatch_pct      6.97    4.69
ring_leak_vmid_na      -15.2   -435.8
=====================  ======  =======

static_phase_error fails at ss_hot. The error is set at VLO (-61.01 ps, against -26.69 ps at VMID),
where the sink has only 0.131 V and the pump's up and down currents differ by 27 %. The 0.12 V of
headroom is therefore not enough for the pump's matching.

Third ladder
------------

The third ladder raises VLO for the pump and moves VMID only as far as the landing needs. The shares
were chosen from the runs above. The control shift that the landing error needs below VMID was
70.6 mV at ss_hot with the second ladder and 70.4 mV with the first, so it hardly depends on VMID,
and the landing margin at 0.665 V is the span from VLO to VMID less about 70 mV. At ss_hot the phase
error followed the pump's mismatch by about 2.3 ps for each percent (from its VLO and VHI values).
The mismatch of the current sweep was 27.1 %, 7.0 % and -5.5 % at 0.133, 0.283 and 0.432 V, which
puts 50 ps near VLO at 0.25 of the supply. From the first ladder to the second, the 0.01 step of VMID
raised kv_flat_pct at the crossing by 1.8 and lowered drift_margin by 0.077, so VMID went up by one
such step only, to 0.37. Interpolated on the band tables of both ladders, VLO at 0.24 left about
13 mV of landing margin at ss_hot and an estimated 52 ps of phase error, and VLO at 0.255 left 3 to
7 mV and 49 ps. VLO was therefore set at 0.255.

Ring bench, 2026-12-22, runs t3 (tt, ss_hot, ff_cold) and t3-sscold (the crossing). At ss_hot and at
the crossing the bench stopped in the drift cases. The tracker's sweep at the ss, 0.735 V, -40 °C end
found no operating point (gmin and source stepping both failed, and ngspice named xbias0.pdb), where
the same end had converged in 1,307 and 1,430 Newton iterations with the first and second ladders. The two
runs share the four ss drift ends, so drift_margin is missing at both and their rows were reported as
not measured. Every other run of those two corners had finished. Their figures below were read back
from the stored ngspice results by running mahclk.ring with --no-drift on a copy of each corner's
folder, with each result read from disk instead of from a new simulation and each deck checked to be
identical to the stored one. The same read-back of the tt folder reproduces the bench's own tt
figures.

=========================  =====  ======  =======  ========
Figure                     tt     ss_hot  ff_cold  crossing
=========================  =====  ======  =======  ========
f_low_ghz                  2.518  1.962   3.462    1.691
f_high_ghz                 8.915  8.046   10.447   7.257
overlap_pct                274    158     536      115
landing_margin_mv          17.9   6.3     40.5     6.2
drift_margin               0.555  failed  0.685    failed
kv_flat_pct                6.9    8.7     3.3      14.6
ring_leak_vmid_na          0.63   0.75    1.21     -2.27
kv_vmid_min_ghz_per_v      2.07   2.07    2.26     2.21
kv_vmid_max_ghz_per_v      4.67   4.43    5.11     4.52
=========================  =====  ======  =======  ========

VLO and VHI were 0.1668 V and 0.4226 V at ss_hot (read back) and 0.1857 V and 0.4707 V at ff_cold.
Every measured ring figure holds. The least landing margin is 6.2 mV at the crossing and 6.3 mV at
ss_hot, close to the estimate, and kv_flat_pct at the crossing is 14.6 against its limit of 15.

The pump bench ran at tt, ss_hot and ff_cold (run p3) and met every row.

=====================  ======  ======  =======
Figure                 tt      ss_hot  ff_cold
=====================  ======  ======  =======
phase_error_ps         46.03   47.16   12.87
spur_dbc               -47.15  -62.46  -41.47
window_errors          0       0       0
pump_mismatch_vlo_pct  14.60   18.90   13.50
pump_mismatch_pct      3.96    5.61    3.52
ring_leak_vmid_na      -66.0   -15.8   96.7
=====================  ======  ======  =======

The phase error and the spur are both set at VLO at every corner. At ss_hot the sink now has about
0.17 V and the currents differ by 18.9 % there, against 27.1 % with the second ladder. The mismatch
fell faster with headroom than the estimate assumed.

What it shows
-------------

The lvt varactor's gain is flat well below 0.45 of the supply when cold, and a ladder with VMID at
0.36 or 0.37 meets the ring's figures without the slvt device wherever they were measured. The ladder
has very little room left, though. With VLO at 0.255 the least landing margin is 6.2 mV, the worst
phase error is 47.16 ps against 50 ps, and kv_flat_pct at the crossing is 14.6 against 15. A step
of 0.01 in VMID either way, or up in VLO, is expected to fail one of them. Margin for the lvt
ring needs a pump whose currents match with about 0.17 V across its sink, or more landing reach below
VMID.

The third ladder is not yet held, because drift_margin at ss_hot and at the crossing was not measured.
The ss, 0.735 V, -40 °C operating point of the tracker's sweep must converge first. The first ladder
met the same failure at tt, and doc/failures/spice-cold-operating-point.rst describes the shunt that
mended the operating-point decks at -40 °C. The tracker's sweep deck carries no such shunt.

Not run on this circuit: the drift cases of the ss process, the divider, lock, model and phases
benches, the other crossings and the doubled wire load. The controller's TRIM_TARGET was not
revisited for the new gain.

The design keeps its slvt varactors and the ladder of 0.35, 0.50, 0.55 and 0.65 of the supply. The
ladder that holds the ring (the second) fails static_phase_error, and the one that holds the pump (the
third) leaves 6.2 mV of landing margin, less than the 8.4 mV that doubled wire loads took from the
landing margin of the slvt ring at ss_hot (doc/wireload.rst). signoff/pending lists the varactor flavour
with these figures.
