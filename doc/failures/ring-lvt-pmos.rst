PMOS LVT varactor on the footer ring
====================================

The ring's three nmos_slvt varactors were replaced by pmos_lvt devices with the gate on vctrl and
source and drain on the stage node. Such a device inverts while its stage node is more than its
threshold above vctrl, so its C-V step stays referenced to vdd, which the footer does not move, and
a higher vctrl still gives a faster ring. The body is on vdd, where it shares the ring's n-well. The
presets and the bank were left as they are. Every device of the ring is then lvt, but the local gain
still rolls off above VMID when cold, and drift_margin is missed at every corner.

Tries
-----

Three varactors were run in the ring bench (`signoff sim signoff/mahclk.toml ring`) on a clone of this
design with the change applied, on 2026-12-22. Each run is named after its try, and the run folders
are not kept.

=====  ==============================================  ================================
Try    Varactor                                        Runs
=====  ==============================================  ================================
1      l=160n, nfin=23 (today's size), body on vdd     t1-tt, t1-corners, t1-sscold
2      l=20n, nfin=176 (same gate area), body on vdd   t2-tt, t2-corners, t2-sscold
3      l=160n, nfin=23, body on the stage node         t3-tt, t3-sscold
=====  ==============================================  ================================

Try 1 and try 3 gave the same tuning, landing and drift figures at tt (t1-tt, t3-tt), so the body of
the kit's pmos_lvt model has no effect here. Its card gives no junction parameters, so the source
and drain add no fixed capacitance to the stage nodes, and f_high at tt rose from 8.633 to 8.816 GHz
with the bank unchanged. For try 1 the bench stopped at the crossing (t1-sscold). A gain run whose
held operating point failed was repeated from its initial conditions and came out about 8 % faster
than the band table, so the lock point of M = 20 could not be interpolated. The crossing figures of
try 1 below are those of try 3 (t3-sscold).

=================  =====  ======  =======  =======  ============  =======
Try 1, corner      f_low  f_high  overlap  landing  drift_margin  kv_flat
=================  =====  ======  =======  =======  ============  =======
tt                 2.552  8.816   177      19.2     -1.049        24.8
ss_hot             1.957  7.764   115      26.0     -0.902        8.9
ff_cold            3.594  10.454  308      27.5     -1.191        29.1
ss, -40 C (try 3)  1.711  7.242   53.0     -31.9    -0.902        74.7
=================  =====  ======  =======  =======  ============  =======

=================  =====  ======  =======  =======  ============  =======
Try 2, corner      f_low  f_high  overlap  landing  drift_margin  kv_flat
=================  =====  ======  =======  =======  ============  =======
tt                 2.401  7.297   175      25.4     -0.872        21.2
ss_hot             1.850  6.424   123      36.5     -0.617        5.8
ff_cold            3.364  8.689   281      34.7     -1.100        26.2
ss, -40 C          1.620  5.955   61.7     2.2      -0.617        50.4
=================  =====  ======  =======  =======  ============  =======

Frequencies are in GHz, the overlap in % and the landing margin in mV. The gain at VMID over the
locking bands is 1.68 to 4.21 GHz/V for try 1 and 1.65 to 4.08 GHz/V for try 2. The leakage from
vctrl at VMID (ring_leak_vmid_na) is 1.26, 0.91, -10.26 and -0.84 nA at tt, ss_hot, ff_cold and the
crossing (try 3) for try 1, and 0.85, 0.58, 3.70 and 0.43 nA for try 2.

Try 2 came closest. Its misses on drift_margin and kv_flat_pct are the smallest, but the
overlap capacitance of 176 short fins takes the ring's top to 5.955 GHz at the crossing, which
misses ring_high_edge, and a smaller bank would be needed to recover it.

Cause
-----

The shape of the tuning curve shows where the C-V step lies. The ratio of the gain from VMID to VHI
over the gain from VLO to VMID (kv.csv of each run, the bands whose VMID frequency lies between 4.0
and 6.0 GHz) is the same for both lengths:

===========  ==============  =============
Corner       l=160n (try 1)  l=20n (try 2)
===========  ==============  =============
ss_hot       0.97 to 1.02    0.98 to 1.00
tt           0.80 to 0.83    0.80 to 0.83
ff_cold      0.67 to 0.70    0.67 to 0.70
ss, -40 C    0.62 to 0.64    0.62 to 0.63
===========  ==============  =============

Hot, VMID lies on the flat part. At 25 C and below the threshold of pmos_lvt has risen far enough
that the stage node, which never rises above vdd, only just inverts the device at VMID, and the gain
falls above it. At the crossing the gain over VMID plus the landing error falls to a quarter of its
value at VMID (band 17). The worst drift case calibrates at 0.665 V and -40 C and runs at 0.735 V
and 125 C, and the gain at VMID moves between the two ends by 28 to 33 % for try 1 and 24 to 32 %
for try 2 over the corners, against the 15 % allowed. This is the behaviour of the nmos_lvt varactor
described in ring-varactor-rolloff.rst, so the orientation gains nothing over it. The step at 20 nm
lies where it lies at 160 nm, and the smaller misses of try 2 come with the same curve shape.

Conclusion
----------

With its step referenced to vdd, an lvt varactor of either polarity does not keep VMID = 0.50 vdd on
the flat part of its curve from -40 to 125 C, and neither its length nor its body connection moves
the step. A step tied to another reference, such as the capacitively coupled gate of
ring-cold-landing.rst, or other presets would be needed. Neither was tried here.

The design keeps its slvt varactors, and signoff/pending lists the varactor flavour with the figures
of this attempt.
