LVT varactors behind a source follower
======================================

In this attempt the ring's varactors are nmos_lvt devices (l = 160 nm, 23 fins) with the gate on the
stage node and source and drain on vvar. An nmos_lvt source follower inside the ring makes vvar from vctrl, with its
drain on vdd, rfol from vvar to vss as its load and cvar to hold vvar against the varactors' charge in
each ring cycle. A varactor inverts while its stage is above vctrl - Vgs(follower) + Vth(varactor), so
the follower's threshold takes the varactor's off the C-V step over process and temperature. The ring's
ports and the presets are unchanged.

Three sizings of the follower were run on the ring bench, each at tt, ss_hot and ff_cold (signoff sim
signoff/mahclk.toml ring) and at the ss, 0.665 V, -40 °C crossing (``--corner ss_hot --at temp=-40``), on
2026-12-22, on a clone of this design with the change applied (the run folders are not kept). The
first stopped after tt and the crossing, because it failed both.

=====  =====================================  ==========  ==========
Try    Follower                               rfol        cvar
=====  =====================================  ==========  ==========
1      l = 80 nm, 64 fins                     10 kΩ       0.2 pF
2      l = 80 nm, 384 fins                    20 kΩ       0.15 pF
3      l = 20 nm, 384 fins                    24 kΩ       0.15 pF
=====  =====================================  ==========  ==========

Results
-------

Leakage is the current drawn from vctrl at VMID, and Kv is the local gain at VMID over the locking bands.

=====  ========  =======  ========  ========  ========  ======  ==========  =========  ===============
Try    Corner    f_low    f_high    overlap   landing   drift   Kv flat     leakage    Kv at VMID
                 (GHz)    (GHz)     (%)       (mV)      margin  (%)         (nA)       (GHz/V)
=====  ========  =======  ========  ========  ========  ======  ==========  =========  ===============
1      tt        2.417    7.258     135.3     -2.3      -1.807  44.4        -0.011     1.53 to 3.37
1      ss_cold   1.629    6.045     58.1      -0.1      -1.649  48.3        0.032      1.72 to 3.29
2      tt        2.440    7.716     192.9     27.5      0.028   21.5        -0.033     1.91 to 4.26
2      ss_hot    1.938    7.352     87.5      9.6       0.077   22.5        0.066      1.76 to 3.58
2      ff_cold   3.256    8.433     409.6     49.9      0.005   17.1        -0.041     2.24 to 4.97
2      ss_cold   1.638    6.309     91.3      26.1      0.077   19.9        0.157      2.01 to 4.12
3      tt        2.465    8.002     200.1     37.8      0.561   8.8         -0.009     1.93 to 4.30
3      ss_hot    1.957    7.614     89.7      15.0      0.555   11.7        0.022      1.78 to 3.79
3      ff_cold   3.295    8.775     428.8     53.2      0.062   9.9         -0.722     2.23 to 4.93
=====  ========  =======  ========  ========  ========  ======  ==========  =========  ===============

With the SLVT varactors the same bench gives Kv flat of 10.5, 11.2 and 7.1 % at the three corners and
23.1 % at the crossing, drift margins of 0.341, 0.073 and 0.526, and up to 326 nA of leakage from vctrl.

The third sizing has no figures at the crossing. There its held operating point failed for the rings of
bands 3, 53 and 54 (singular matrix at the varactor's internal node, as in
ring-held-operating-point.rst), and the bench repeated them from their initial conditions. From there the
fast bands start far above their frequency and settle with a time constant of about 0.65 ns (near the
estimated 0.7 ns of cvar over gm + 1/rfol there, though the node was not traced), so band 3 was still
settling after its 14 cycles and read 5.686 GHz at VMID against 5.640 GHz for band 2. The bench then
stopped on the order of the bands. Band 3's own periods run down to 5.536 GHz and are headed near 5.49
GHz, between bands 2 and 4 (5.267 GHz). The second sizing started every ring of this crossing from its
operating point.

Cause
-----

By the estimate below, the follower in the first sizing ran at about 0.16 µA a fin, near its threshold,
so vvar was only about 0.1 V at VMID. The C-V step then sat near vgnd (0.334 V at tt), and the varactors
stayed inverted over most of the lower half of the control range. The follower's own gain, gm·R/(1 +
gm·R), which in weak inversion is set by vvar/(n·Ut), fell there as well. Band 14 at tt tuned at 1.64
GHz/V between VLO and VMID and at 2.90 GHz/V between VMID and VHI.

The step rises only as the follower's Vgs falls below the varactor's threshold, which takes a low current
density. The second sizing put the follower in weak inversion at about 20 nA a fin, and every row held
but the flatness (17 to 22 %). The third made the follower short, which gives about four times the
current a fin and some drain-induced threshold lowering, and that lifted the step far enough for every
row at the three corners. The follower's gain at VMID is then about 0.87 at tt.

Follower operating point
------------------------

The ring bench records no node inside the ring but vgnd, so these figures for the third sizing are a hand
estimate at VMID. They come from a weak-inversion (EKV) fit anchored at each corner on vtpre, the Vgs of
the bias block's 80 nm diode at 2.5 µA a fin at tt, with 15 to 30 mV of drain-induced lowering assumed
for the 20 nm follower. Noise is 4kT·γ/gm with γ = n/2 (weak inversion), and the pole is gm/(2π·cvar)
with the corner's cscale.

==========  =========  ============  ============  ========  ========  =============
Corner      vvar (V)   follower      ring          gm (mS)   pole      noise on vvar
                       current (µA)  current (µA)            (MHz)     (nV/√Hz)
==========  =========  ============  ============  ========  ========  =============
tt          0.21       9             203           0.27      290       6.1
ss_hot      0.25       9             169           0.20      175       8.3
ff_cold     0.20       10            262           0.41      540       4.5
ss_cold     0.15       5             not measured  0.21      185       6.2
==========  =========  ============  ============  ========  ========  =============

The ring current is the mean supply current of the ring of M = 20 at VMID in the bench's leakage run,
which includes the follower. Each varactor moves about 1.5 fC through its channel each cycle (about 6.5
fF times the 0.2 to 0.25 V that the stage rises above the step). The three stages' charges largely cancel
on vvar, because three equal waveforms a third of a period apart keep only the third harmonic and above.
If a third of one varactor's charge is left, that is about 3 mV peak to peak on cvar, and one varactor's
whole charge would give 12 mV at ff_cold. The ripple was not observed.

At tt the follower's noise on vvar, taken to vctrl through its gain of 0.87, is 7.0 nV/√Hz against
9.1 nV/√Hz for the filter's R1, but it stays white up to the follower's pole, where R1's falls above
37 MHz. Through the gain from vvar (Kv/0.87, 3.4 GHz/V at M = 20) it gives 21 Hz/√Hz of frequency noise,
-97 dBc/Hz at 1 MHz from the free-running ring at 5 GHz, and about 0.3 ps rms after a loop with an
8.5 MHz crossover (first-order high-pass, no peaking). That adds about 0.02 ps to the 2.51 ps estimate
at tt. At ss_hot it is about 0.35 ps.

What it shows
-------------

LVT varactors hold the ring's rows at the three corners once the follower's Vgs lies well below their
threshold, and they cut the leakage from vctrl from hundreds of nA to about 1 nA. The cost is a follower
in deep weak inversion, where the pole rule ties its current to cvar, and a gain from vctrl of about
0.85, which lowers the least Kv at VMID at ss_hot from 1.99 to 1.78 GHz/V. The drift margin at ff_cold is
0.062 against 0.526 with SLVT varactors. The ss, -40 °C crossing is open for this sizing, because the
bench stopped on a ring that it had repeated from initial conditions and that was still settling.

To carry this ring, the loop model would need the follower's pole (175 to 540 MHz, under 3° at the
crossover) and its white noise on vvar with the gain Kv divided by the follower's gain. Only the ring
bench was run. The pump, model and lock benches, the wire = 2 runs and the other crossings were not.

The design keeps its slvt varactors, and signoff/pending lists the varactor flavour with the figures
of this attempt.
