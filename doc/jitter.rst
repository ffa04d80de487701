Random jitter estimate
======================

ngspice has no periodic noise analysis, and its devices are silent in a transient. The random jitter of
mahclk is therefore an estimate: the ring's phase noise comes from its impulse sensitivity and the device
noise along its cycle, and every other source from ``.noise`` at its operating point. Each source is shaped
by the closed loop, and the sum is integrated from 10 kHz to 125 MHz at the ring frequency, so that
σt = σφ / (2π·f_ring). Every printed name and line carries the word estimate. A noiseless transient is never
quoted as random jitter.

mahclk/noise.py makes the ngspice runs and mahclk/jitter.py does the shaping, the integration and the plot.
A bench that has its own band, lock point, gains and trim (the model bench) passes them to
``noise.measure_sources(corner, m, settings, trim)``, then the sources and a ``jitter.Loop`` that holds its
open-loop gain L(f) to ``jitter.from_sources(loop, sources, plot_path)``, which returns the jitter of each
source and the total. ``python -m mahclk.noise --corner NAME --mode M`` runs the whole estimate outside
sign-off on a scratch header equal to sign-off's, and finds the band and lock point itself.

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
frequency and its flicker coefficient K (density K/f) at 1 MHz. A device's noise current leaves s1 for the
far end of its channel, so its sensitivity is h − h_far, where h_far is the ring-supply sensitivity for the
stage's pull-down and zero for a held node (vdd, vctrl, ground). With the three equal stages,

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
=================  =====================================================================================

In lock the pump legs reach vctrl only for the on-time ton of each reference period, so the pump's noise is
taken as (ton/T_ref)·S_on + (1 − ton/T_ref)·S_off. For the flicker part this overstates the noise by
T_ref/ton, since a slow current gated so passes only the square of the fraction.

Shaping
-------

With L(f) the open-loop gain, each source becomes output phase noise at the ring:

=================  ===============================================================
Source             Sφ,out(f)
=================  ===============================================================
ring               Sφ,ring · |1/(1+L)|²
ring supply        S_v · (Kt/f)² · |1/(1+L)|²
pump and bias      S_i · |(2π·M/Icp) · L/(1+L)|²
filter R1          S_v · |H_R1|² · (Kv/f)² · |1/(1+L)|²
tracker            S_i · |1/(2πf·C_t)|² · (Kt/f)² · |1/(1+L)|²
=================  ===============================================================

H_R1 = Z_C2/(R1 + Z_C1 + Z_C2) carries a voltage in series with R1 to vctrl, C2 holding the ring's
capacitance on vctrl. The integral is exact for a power law between neighbouring points of a grid of 100
points a decade, and the plot shows L(f) = Sφ/2 in dBc/Hz for each source and the total.

The standalone run takes the sampled loop of mahclk/loop.py with the trim that puts Icp·R1·Kv/(2π·M) nearest
8.9 MHz, the tracker's rate Kt·gm/(Kv·C_t) and no divider delay.

Results
-------

The table gives the estimate from ``python -m mahclk.noise`` at each sign-off corner and at both ends of
the ring's range, on the schematic blocks (pfd, cp, lf, bias, ring and track as in spice/ at the time of
the run) under scratch headers equal to sign-off's. Kv is the fine gain and Kt the ring frequency per volt
of vtrack at the lock point, and the crossover and margin are those of the sampled loop without a divider
delay. Jitter is in ps rms from 10 kHz to 125 MHz.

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

The worst case is ss_hot at M = 16, 3.38 ps against the specification's 5 ps. The free-running ring gives
-78 to -88 dBc/Hz at 1 MHz with a flicker corner (a3/a2) of 3.5 to 6.2 kHz, and Γrms is 1.2 to 1.4 and
Γdc -0.7 to -0.9 (Γ normalised to the mean capacitance of s1 times its swing). The ring supply, which has
no share of its own in the budget, is about as large as the ring: the footer's noise, referred to its gate,
meets a tracker gain of 38 to 78 GHz/V, 13 to 25 times the fine gain. The ring supply's sensitivity from
its kicks equals 2π·Kt/gm of the footer within 0.3 % in all six runs, two figures from unrelated runs.
The tail after a kick dies in one to five cycles and the fit of the edges misses by 37 fs at most. The
estimate costs 4 to 5 minutes of CPU for each corner and mode, half of it in the kick run.

The budget allows 3.0 ps for the ring, 1.5 for pump and bias, 1.0 for R1, 0.5 for the tracker and 1.0 for
the dividers and buffers, with an ideal reference. The dividers, the post-divider, the phase generator and
the buffers are not in this estimate, and neither is the reference.
