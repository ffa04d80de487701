Random jitter estimate
======================

ngspice has no periodic noise analysis, and its devices are silent in a transient. The random jitter of
mahclk is therefore an estimate, and it is the jitter of phi1d, the clock that the converter samples with.
The ring's phase noise comes from its impulse sensitivity and the device noise along its cycle, the loop's
other sources from ``.noise`` at their operating points, and the feedback divider, the post-divider, the
phase generator and the buffers from ``.noise`` at the switching points of their edges. The ring and the
loop's sources are shaped by the closed loop, the feedback divider enters the loop at fb, and the output
path adds its own timing noise after the loop. The sum is integrated from 10 kHz to 125 MHz at the output
carrier, so that σt = σφ / (2π·f_out). Every printed name and line carries the word estimate. A noiseless
transient is never quoted as random jitter.

The ring's stages run from vreg, the ring regulator's output, and every ring run of the estimate holds
vreg by an ideal source at the level that the bias block and the regulator set at the corner. The
regulator's own noise at vreg is a source of the estimate, and white noise on vdd, which reaches vreg
through the regulator's rejection, is a line of its own that the total leaves out.

mahclk/noise.py makes the ngspice runs and mahclk/jitter.py does the shaping, the integration and the plot.
A bench that has its own band, lock point, gains and trim (the model bench) passes them to
``noise.measure_sources(corner, m, settings, trim)``, measures the divider and output path once with
``noise.measure_path(corner, settings, m)``, and passes the sources, with the path under ``path``, and a
``jitter.Loop`` that holds its open-loop gain L(f) to ``jitter.from_sources(loop, sources, plot_path)``,
which returns the jitter of each part and the total. ``python -m mahclk.noise --corner NAME --mode M`` runs
the whole estimate outside sign-off on a scratch header equal to sign-off's, and finds the band and lock
point itself (``--ring-only`` leaves out the divider and output path).

Lock point
----------

The band is the one that the controller's binary search lands on, with vctrl at VMID and the tracker at its
preset; in the model bench it is the band that the bench's own search chose on the bank it measured at the
same corner, and the noise command (python3 -m mahclk.noise) runs the search on its own rings. The estimate then holds vctrl at VMID, where the tracker keeps it once locked, and moves vtrack
until the band runs at M·f_ref within 0.2 %. The fine gain Kv is taken there from vctrl ± 20 mV, and the
tracker gain Kt from vtrack ± 10 mV.

Ring
----

One transient of the free-running ring, with vctrl and vtrack held by sources at the lock point, a maximum
step of a two-hundredth of the period and trapezoidal integration, carries 32 kicks of 0.5 fC into stage
node s1 and then four kicks of ±4 fC into the ring supply (vgnd). Each kick is a 2 ps current pulse, and the
kicks lie 16 cycles apart. The stage-node kicks step 1/16 of a cycle in phase, so that they sweep the cycle
about twice, because each kick also moves the phase at which the later ones land. After a kick the ring
supply relaxes over one to five cycles and moves the edges on, so the rising edges of the ring's output
are fitted as a straight line plus, for every kick, a step and an exponential tail with a time constant
common to all kicks. A kick's lasting shift is its step, and its sensitivity is h = −2π·shift/(T·q) in rad/C
(a delay retards the phase). The kick's phase is read from the latest mid-swing rising crossing of s1. The
run fails when the fit misses an edge by more than 2 % of the largest shift or when the kicks leave more
than a tenth of the cycle unsampled. Γ = h·q_max is reported with q_max the mean capacitance of s1 times its
swing.

At 48 points of one cycle before the first kick, every node that the ring's devices drive (all but the
rails, the controls and the bank's switched plates) is held at its voltage from the same run, and
``.noise`` gives every device's noise current into s1, whole and its flicker part. Each point's operating
point is checked, because the kit's model can converge with no warning on one far outside the supplies
(doc/failures/noise-false-operating-point.rst). The white level W of each device is read at the ring
frequency and its flicker coefficient K (density K/f) at 1 MHz. A device's noise current leaves s1 for
the far end of its channel, so its sensitivity is h − h_far, where h_far is the ring-supply sensitivity
for the stage's pull-down and zero for a held node (vreg, vdd, vctrl, ground). With the three equal
stages,

    a2 = 3·Σ mean((h − h_far)²·W) / (4π²),    a3 = 3·Σ mean((h − h_far)·√K)² / (4π²),

summed over the devices, and the free-running ring has Sφ(f) = a2/f² + a3/f³ (rad²/Hz, one-sided). Flicker
reaches the phase through the cycle mean of the sensitivity only, and each device adds in power.

Other sources
-------------

=================  =====================================================================================
Source             Measurement
=================  =====================================================================================
ring supply        the ring's devices on vtrack copied alone, the supply node held at its mean: their
                   noise current referred to the vtrack gate (V²/Hz)
pump and bias      bias block and pump at the trim, vctrl held at the lock point: the noise current into
                   vctrl with both legs on and with both off; the on-time is the longer of the up and
                   down pulses of the detector and pump with ref and fb aligned
filter R1          the filter alone, preset switches open: the open-circuit noise at vctrl, referred to a
                   voltage in series with R1 (within 9 % of 4kT·R1 at 10 kHz and equal to it
                   from 100 kHz up)
tracker            bias block and tracker integrating, vctrl at VMID and vtrack held: the noise current
                   into the hold capacitor, the transconductance and the capacitance on vtrack
ring regulator     bias block and ring regulator from a quiet vdd with 0.3 mA drawn from vreg: the
                   output noise at vreg from 1 kHz to 1 GHz (supply bench's regulator_noise)
supply             the regulator's rejection, vreg per volt of vdd from 1 kHz to 1 GHz with the ring's
                   draw at the M = 20 lock point as its load, and the ring's gain Kreg from vreg, its
                   frequency at vreg ± 10 mV with vdd held (supply bench's rejection), carrying white
                   noise of 1 mV rms on vdd over 10 kHz to 125 MHz
=================  =====================================================================================

In lock the pump legs reach vctrl only for the on-time ton of each reference period, so the pump's noise is
taken as (ton/T_ref)·S_on + (1 − ton/T_ref)·S_off. For the flicker part this overstates the noise by
T_ref/ton, since a slow current gated so passes only the square of the fraction.

Feedback divider and output path
--------------------------------

One transient a corner gives the switching points. The ring, held by sources at the lock point of the lowest
M (M = 16, started as in the impulse-sensitivity run), clocks the feedback divider (prescaler, swallow
counter at S = 0 and program counter, with the calibration counter as a load, its count held by a low
enable) and the output path (post-divider at /4, phase generator and buffers into 100 fF a phase), wired and
loaded as in the top level (spice/pll.sp). The program counter's reset is released at 0.3 ns and the output
enable raised at 0.1 ns, each through a logic driver. The blocks are flattened into the deck, so that every
node has a name. The run lasts 1.4·M ring periods after the release, with a maximum step of a hundredth of
the ring period.

From the last rising edge of fb and the last rising and falling edges of phi1d, the edges are traced back to
the ring's output. At each node, of the nodes that can set its edges (the gates of the transistors on it and
the far ends of their channels), the one that crossed mid-supply last before it, within 150 ps, is taken.
At ss_hot the traces are:

=============  ================================================================================================
Edge           Nodes from the ring's output on
=============  ================================================================================================
fb rising      ring, prescaler ckb, ck, d1, y1, q1, q1b, q1d, preb, pre, program counter ckb, ck, bit 2 slave
               node, q2, dec, fbb, fb
phi1d rising   ring, post-divider inb, ck, ckb, q1 slave node, q1, outa, fout, phase generator inb, n2, l2a,
               ph2, l2c, ph2d, l2e, l2f, l2g, d2, n1, l1a, ph1, l1c, ph1d, buffer b1da, b1db, b1dc, phi1d
phi1d falling  ring to fout as above, phase generator inb, ina, n1, l1a, ph1, l1c, ph1d, buffer b1da, b1db,
               b1dc, phi1d
=============  ================================================================================================

The rising edge of phi1 waits for the falling phi2d through the feedback delay, so it passes 27 edges, and
the falling edge, which the input starts directly, passes 19. The swallow counter sets only which ring edge
ends a count, and at the lock point its mode control settles between ring edges, so no edge of it sets
fb's timing. With the ring at the rail at ss and -40 °C it does not settle in time
(doc/failures/divider-mode-control-rail.rst). The edge of the ring's output is common to both paths and
is counted once, in the output path.

For every traced edge, .noise runs at the times at which the node crosses 10, 30 and 50 % of its swing. The
transistors on the node are copied with each other terminal held by a source at its voltage from the
transient, and the node is held through a sense, which reads the devices' current I into the node (from the
operating point) and its noise current. The white level W and the flicker coefficient K (density K/f) are
solved from the density at 1 MHz and 1 GHz. Each operating point is checked as the ring's are.

A node crosses mid-swing when the devices have put a given charge on it, at the net current I = C·dV/dt
(its capacitance times its slew). A charge q put on the node before the crossing leaves it q/C higher for
the rest of the edge, so the crossing moves by

    Δt = −q / (C·dV/dt) = −q / I,

which is earlier for a charge in the direction of the edge. A noise current of one-sided density W(t)
gathered from the start of the edge t_s to the crossing t_c puts on a charge of variance ∫W/2 dt, and its
flicker part, slow against the edge, a charge (∫√K dt)·x with x of density 1/f. Each edge therefore has

    σt² = ∫ W(t)/2 dt / I²,    F = (∫ √K(t) dt)² / I²,

with W and √K linear between the points and level beyond them, and t_s = t_c − (swing/2)/(dV/dt), where an
edge of the same slew would start. For a constant current I charging C, the known case of the tests, this
gives σt² = W·t_c/(2I²) with t_c = C·V/(2I). A falling edge has a negative I, and a node whose devices drive
against its edge at the crossing fails the run. The edges of a path add in power, since each node's noise
comes from its own transistors.

Edges at a rate f_e with independent white errors of variance σt² form a sampled sequence whose one-sided
timing density is 2σt²/f_e, flat from 0 to f_e/2, and the flicker adds F/f. On a carrier f_c this is a
phase density (2π·f_c)²·S_t(f). The fb edge comes at f_ref, so its 2σt²/f_ref holds up to 125 MHz, the top of
the band.

The divider's timing noise at fb is to the loop the ring's own: referred to the ring's phase it is M times
its phase at f_ref, (2π·M·f_ref)²·S_t, and it is shaped like the pump's. The output path comes after the
loop and adds unshaped at the output rate f_out = f_ring/N. An ideal divider passes the ring's timing
jitter unchanged and divides its phase by N, so the loop's output phase noise is carried to phi1d as
Sφ/N². The white floor of the output path, integrated to 125 MHz, is the share 2·(125 MHz − 10 kHz)/f_out
of its edges' variance, and every output edge is retimed by the same gates at any ratio, so /4, the lowest
output rate, is the worst setting of each mode: 1.0 GHz at M = 16 and 1.5 GHz at M = 24. The divider and
output path are measured once, at M = 16, and used for both modes, because the circuits and their edges are
the same and only the rate differs. The noisier of phi1d's two edges, by white variance, is taken.

Shaping
-------

With L(f) the open-loop gain and N the post-divider's ratio, each source becomes phase noise at phi1d:

=================  ===============================================================
Source             Sφ,out(f)
=================  ===============================================================
ring               Sφ,ring · |1/(1+L)|² / N²
ring supply        S_v · (Kt/f)² · |1/(1+L)|² / N²
pump and bias      S_i · |(2π·M/Icp) · L/(1+L)|² / N²
filter R1          S_v · |H_R1|² · (Kv/f)² · |1/(1+L)|² / N²
tracker            S_i · |1/(2πf·C_t)|² · (Kt/f)² · |1/(1+L)|² / N²
ring regulator     S_reg · (Kreg/f)² · |1/(1+L)|² / N²
supply             S_vdd · |vreg/vdd|² · (Kreg/f)² · |1/(1+L)|² / N², apart from the total
feedback divider   (2π·M·f_ref)² · (2σt²/f_ref + F/f) · |L/(1+L)|² / N²
output path        (2π·f_out)² · (2σt²/f_out + F/f), for each of its blocks
=================  ===============================================================

H_R1 = Z_C2/(R1 + Z_C1 + Z_C2) carries a voltage in series with R1 to vctrl, C2 holding the ring's
capacitance on vctrl. The integral is exact for a power law between neighbouring points of a grid of 100
points a decade, and the plot shows L(f) = Sφ/2 in dBc/Hz for each source and the total, with the supply
line dashed beside them.

The regulator's noise and the supply both move the ring through vreg, so both take the ring's gain from
its rail, Kreg, and are shaped as the ring's own noise. S_vdd is flat at (1 mV)²/(125 MHz - 10 kHz) over
the band, and the rejection is interpolated on its measured points. The model bench prints the supply
line of each mode (mNN_jitter_estimate_supply_1_mV_rms_ps), its worst as supply_jitter_ps, the row
supply_jitter, and the root-sum-square of jitter_ps and supply_jitter_ps as jitter_with_supply_ps. The
ring supply, the noise of the footer that regulates the ring's ground, is a different source, and its
name is kept from the ring on vdd.

The standalone run takes the sampled loop of mahclk/loop.py with the trim that puts Icp·R1·Kv/(2π·M) nearest
8.9 MHz, the tracker's rate Kt·gm/(Kv·C_t) and no divider delay.

Results
-------

The figures below are an estimate from the model bench of the CI check run of commit 22847ca
(2026-12-23), on the schematic blocks with the ring on its regulated rail. The band and trim are the
bench's own, the post-divider is at /4, and jitter is in ps rms of phi1d from 10 kHz to 125 MHz. The
supply columns give the line of 1 mV rms of white noise on vdd, which the total leaves out.

=======  =======================  =======================  =========  =====================  ================
Corner   M = 16, 1.0 GHz          M = 24, 1.5 GHz          jitter_ps  supply, M = 16 and 24  supply_jitter_ps
=======  =======================  =======================  =========  =====================  ================
tt       2.646 (band 31, trim 9)  2.640 (band 11, trim 3)  2.646      0.119, 0.082           0.119
ss_hot   3.427 (band 23, trim 8)  3.189 (band 8, trim 4)   3.427      0.385, 0.244           0.385
ff_cold  2.335 (band 48, trim 8)  2.184 (band 20, trim 3)  2.335      0.084, 0.056           0.084
=======  =======================  =======================  =========  =====================  ================

The parts at ss_hot:

=======================  ===============  ===============
Part                     M = 16, 1.0 GHz  M = 24, 1.5 GHz
=======================  ===============  ===============
ring                     2.154            2.071
ring supply              2.267            2.094
ring regulator           1.038            0.660
pump and bias            0.793            0.833
filter R1                0.385            0.525
tracker                  0.110            0.099
feedback divider         0.174            0.178
ring driver              0.076            0.062
post-divider             0.143            0.117
phase generator          0.187            0.153
buffers                  0.077            0.063
total                    3.427            3.189
supply, 1 mV rms, apart  0.385            0.244
=======================  ===============  ===============

The worst mode is M = 16 at ss_hot, and jitter_ps is 3.427 ps against the specification's 5 ps. The ring
regulator gives 0.992 to 1.155 ps at M = 16 over the corners and 0.660 to 0.760 ps at M = 24, and at
ff_cold and M = 16 it exceeds the ring's own line (1.063 ps). Against the blocks on vdd (below), the
ring's own line at ss_hot and M = 16 fell from 2.338 to 2.154 ps and the ring supply rose from 2.198 to
2.267 ps, and the regulator's 1.038 ps more than accounts for the rise of jitter_ps from 3.339 ps. The
supply line gives at most 0.385 ps, at ss_hot, where the regulator's rejection is weakest, against the
project's own 1 ps (row supply_jitter). With the ring on vdd the same 1 mV rms added about 2.9, 3.2 and
4.1 ps at tt, ss_hot and ff_cold (doc/design_review.rst, row 52).

On the blocks before the regulated rail, the model bench of the sign-off run (``make signoff``) on a
clean clone of commit e961a72 (2026-12-22) gave 2.505 and 2.510 ps at tt, 3.339 and 3.299 ps at ss_hot
and 1.923 and 1.967 ps at ff_cold for M = 16 and 24, with no regulator line. doc/wireload.rst gives those
figures with every wire load doubled. The divider and output path were studied in detail on that run. At
ss_hot and M = 16 they gave 0.31 ps together, which in power moved the ring and loop's 3.32 ps by
0.01 ps, and at tt and ff_cold 0.19 and 0.13 ps. Per edge at ss_hot, fb's timing error was 466 fs rms
(615 fs with the divider before its mend), of which the largest single edges were the program counter's
end-of-count flop, its slave node (274 fs) and its output fbr (172 fs), and the prescaler's d1 (173 fs)
and q1 (157 fs). phi1d's timing error was 520 fs on its rising edge (401 fs on its falling edge), of
which the ring driver gave 150 fs, the post-divider 289, the phase generator 374 and the buffers 154
(model bench at ss_hot, ``signoff sim signoff/mahclk.toml model --corner ss_hot``, 2026-12-21, on the
same output path). The largest single edges there were the post-divider's slave node (230 fs) and the
phase generator's n2 (204 fs). The flicker of the output path gave 0.012 ps over the band. As a check of
I = C·dV/dt, the drive current over the slew at phi1d gave 130 fF, which is its 120 fF load at ss_hot
with 5 fF of wire and the buffer's drains.

In the CI check run of commit 22847ca (2026-12-23) the divider and output path cost 90, 66 and 70 s of
ngspice CPU at tt, ss_hot and ff_cold, once a corner (jitter_path_cpu_s), and the bench's whole jitter
estimate 903, 998 and 934 s of CPU for both modes (jitter_cpu_s), with both modes and the path run side by
side. The machine of that run ran the same decks at about half the speed of earlier runs
(doc/simulator_rate.rst). The regulator's rejection and noise runs for the supply and regulator lines run
beside them.

Ring and loop alone
~~~~~~~~~~~~~~~~~~~

The table gives the estimate from ``python -m mahclk.noise`` at each sign-off corner and at both ends of
the ring's range, on the schematic blocks (pfd, cp, lf, bias, ring and track as in spice/ at the time of
the run, with the ring on vdd) under scratch headers equal to sign-off's, before the divider and output
path were part of it. Kv is the fine gain and Kt the ring frequency per volt of vtrack at the lock point,
and the crossover and margin are those of the sampled loop without a divider delay. Jitter is in ps rms
from 10 kHz to 125 MHz at the ring frequency.

=======  ==  ====  =======  =======  ====  =========  ======  =====  ======  ========  =====  =======  =====
Corner   M   Band  Kv       Kt       Trim  Crossover  Margin  Ring   Ring    Pump and  R1     Tracker  Total
                   (GHz/V)  (GHz/V)        (MHz)      (deg)          supply  bias
=======  ==  ====  =======  =======  ====  =========  ======  =====  ======  ========  =====  =======  =====
tt       24  11    4.43     66.9     3     8.57       64.3    1.52   1.81    0.65      0.45   0.15     2.50
tt       16  31    2.00     45.7     8     8.43       64.3    1.51   1.88    0.62      0.31   0.15     2.51
ss_hot   24  7     4.18     53.2     4     8.32       63.4    2.31   2.12    0.81      0.54   0.11     3.28
ss_hot   16  22    1.98     37.5     9     8.34       63.4    2.38   2.24    0.77      0.38   0.12     3.38
ff_cold  24  23    4.83     78.4     2     9.26       62.3    1.12   1.46    0.55      0.38   0.18     1.96
ff_cold  16  54    2.16     53.3     6     8.74       61.8    1.10   1.53    0.49      0.27   0.19     1.97
=======  ==  ====  =======  =======  ====  =========  ======  =====  ======  ========  =====  =======  =====

The free-running ring gives -78 to -88 dBc/Hz at 1 MHz with a flicker corner (a3/a2) of 3.5 to 6.2 kHz,
and Γrms is 1.2 to 1.4 and Γdc -0.7 to -0.9 (Γ normalised to the mean capacitance of s1 times its swing).
The ring supply, which has no share of its own in the budget, is about as large as the ring: the footer's
noise, referred to its gate, meets a tracker gain of 38 to 78 GHz/V, 13 to 25 times the fine gain. The ring
supply's sensitivity from its kicks equals 2π·Kt/gm of the footer within 0.3 % in all six runs, two figures
from unrelated runs. The tail after a kick dies in one to five cycles and the fit of the edges misses by
37 fs at most. The ring and loop's sources cost 4 to 5 minutes of CPU for each corner and mode, half of it
in the kick run.

The budget allows 3.0 ps for the ring, 1.5 for pump and bias, 1.0 for R1, 0.5 for the tracker and 1.0 for
the dividers and buffers, with an ideal reference. At ss_hot the dividers and buffers take 0.35 ps of
theirs. The reference is not in the estimate.
