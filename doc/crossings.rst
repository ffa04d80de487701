Crossing runs
=============

The present blocks, with the ring on its regulated rail and the reference core of part-triode
resistance at 4.5 µA, have been run at the four crossings on the ring, supply and pump benches, and at
ss_cold on the divider, phases, lock and model benches, the last of which stopped. The divider, phases,
lock and model benches at the other three crossings have not been run on these blocks; their figures below, under Earlier crossing runs, are of the blocks
before the regulated rail. Every figure is from the schematic.

The ring benches and the ss_cold divider ran under ``make -j4 crossings`` with the ring, supply, divider,
pump and phases benches on a clean tree of commit 6520adb (2026-12-23), which was stopped after those
runs, and the rest ran as ``make crossing-NAME`` with the named benches on commit 22847ca the same
evening. The blocks of the two commits are the same, and their changes lie in the model bench, the
phases bench's measure and the model's parameters, which these benches do not read.

Present blocks
--------------

==================  =======  ========  ========  ========  =======  ========  ========  ========
Crossing            f_low    f_high    overlap   landing   drift    Kv flat   ILSB      vreg
                    (GHz)    (GHz)     (%)       (mV)      margin   (%)       (µA)      (V)
==================  =======  ========  ========  ========  =======  ========  ========  ========
ss_cold             1.777    7.283     69.4      8.12      0.0270   16.76     4.63      0.5973
ff_hot_low          3.663    9.692     266.9     25.06     0.7093   10.51     6.98      0.5559
ss_passives_low     3.412    9.636     115.7     -5.44     0.4073   21.47     7.10      0.5844
ff_passives_high    1.806    6.923     178.1     36.01     0.3627   10.28     4.48      0.5535
==================  =======  ========  ========  ========  =======  ========  ========  ========

The ring bench covers 4.0 to 6.0 GHz at every crossing, and drift_margin holds at each. The band
landing misses at ss_passives_low by 5.44 mV. Its landing bands run from 23 to 52, the error is
112.7 MHz (half of the largest step among them and one search count), and at the slow end of the range
(band 51, M = 16) the local gain at VMID is 1.36 GHz/V, so the landing error takes about 83 mV of the
79 mV from VMID down to VLO. The plan asks for the landing at every corner and at the ss_cold crossing,
where it holds (8.12 mV), but a loop calibrated at ss, 125 °C with R and C 20 % low can land on a band
whose control range is short on one side until the tracker re-centres it. The local gain moves by more
than the plan's ±15 % over VMID ± the landing at ss_cold and ss_passives_low (signoff/pending,
ring-gain-flatness).

================  ========  =======  ========  =========  ==========  ===========  ========  ==============
Crossing          pushing   loop PM  headroom  DC         rejection   rejection    start-up  noise at
                  (MHz/mV)  (°)      (mV)      rejection  1 MHz (dB)  10 MHz (dB)  (ns)      1 MHz (nV/√Hz)
================  ========  =======  ========  =========  ==========  ===========  ========  ==============
ff_hot_low        -0.0429   89.8     119.5     0.0256     -16.3       -19.0        611       218
ss_passives_low   0.124     96.5     100.2     0.138      -4.4        -16.0        505       172
ss_cold           stopped
ff_passives_high  stopped
================  ========  =======  ========  =========  ==========  ===========  ========  ==============

At ss_passives_low, where the former core left the pass 22 mV and the regulator did not regulate at every
load (doc/failures/supply-core-passive-spread.rst), the rail now keeps 100.2 mV of headroom with 0.6 mA
and the loop's least phase margin is 96.5°. Its rejection at 1 MHz, -4.4 dB, is the weakest of every run
of the supply bench, and its DC rejection of 0.138 sets most of the 0.124 MHz/mV of pushing, which is
within the row's 0.23 MHz/mV. The supply bench stopped at ss_cold, where the operating point of its DC
sweep under the heavy load did not converge even with gmin stepped by 3, and at ff_passives_high, where
the start-up transient stopped with a time step too small 29 ns after pd fell. Both failures name the
power-down inverter's output in the bias block (xbias.pdb), and neither bench deck has been mended.

==================  ===========  ==========  =============  ===========
Crossing            phase error  spur        window errors  mismatch
                    (ps)         (dBc)                      (%)
==================  ===========  ==========  =============  ===========
ss_cold             30.65        -55.78      0              4.63
ff_hot_low          36.02        -55.97      0              11.09
ss_passives_low     41.28        -57.79      0              9.08
ff_passives_high    34.00        -54.85      0              10.69
==================  ===========  ==========  =============  ===========

The pump holds the static phase error, the spur and the lock window at each crossing. The divider at
ss_cold counted every ratio, at VHI and with the ring at the rail (ratio_errors and ratio_errors_rail 0,
divider delay 90.6 ps), and the phases bench there gave a gap of 35.63 ps and a duty of 50.623 %.

The model bench at ss_cold stopped before any row (``make crossing-ss_cold`` with the model, divider and
phases benches on commit cf1cc71, whose blocks are those of 22847ca, 2026-12-23). Its preset deck found
the filter unsettled at the end of its 200 ns: C1 reached 0.350 V about 100 ns after the preset switch and
then sagged to 0.344 V at 200 ns, 1.02 % of the 175 mV step in the run's last tenth, against the bench's
bound of 1 %. The sag is the ladder's top recovering slowly from the switch's load at ss and -40 °C,
the slow tail that 3 pF on the pass gate cut to 0.44 % at ss_hot. The crossover, phase margin and jitter
at ss_cold are therefore not known on the present blocks.

The lock bench at ss_cold (``make crossing-ss_cold`` with the lock bench, same commit) locked on band 4,
trim 3, with the model within 5.77 % of the settling runs and run B and 1.147 mW drawn. Both settling
runs found no operating point and started from the bias point and the preset, as at ff_cold in the
sign-off.

Earlier supply bench run
------------------------

The supply bench on commit 1e815ea, with the former reference core, ran at the four crossings by hand
(2026-12-23). It completed at ff_hot_low only (supply_pushing 0.0388 MHz/mV, loop phase margin 89.8°,
headroom 123.3 mV). At ss_passives_low it stopped because the regulator's loop gain at 1 kHz was below
unity at one of the loads, the finding that led to the present core.

Earlier crossing runs
---------------------

Each block's shortest bench and the lock bench were run once, outside sign-off, at the four crossings of
the specification's ranges, by ``make -j4 crossings`` on a clean clone of commit 3d3a0a3 (2026-12-21).
The blocks of that commit are those of the design before the regulated rail, the tracker with its 12 MΩ
degeneration included. Each bench ran as ``signoff sim signoff/mahclk.toml BENCH`` with the crossing's
settings below. Every figure is from the schematic, and the lock bench's settling runs have the ring and
dividers behavioural, as in the sign-off.

==================  ====================================================  ===================================
Crossing            Settings                                              Conditions
==================  ====================================================  ===================================
ss_cold             ``--corner ss_hot --at temp=-40``                     ss, 0.665 V, -40 °C, R and C +20 %
ff_hot_low          ``--corner ff_cold --at temp=125 --at vdd=0.665``     ff, 0.665 V, 125 °C, R and C -20 %
ss_passives_low     ``--corner ss_hot --at rscale=0.8 --at cscale=0.8``   ss, 0.665 V, 125 °C, R and C -20 %
ff_passives_high    ``--corner ff_cold --at rscale=1.2 --at cscale=1.2``  ff, 0.735 V, -40 °C, R and C +20 %
==================  ====================================================  ===================================

Two results of this run were misses. At ss_cold the divider miscounted three ratios with the ring at
the rail; the mended divider counts them all (section below). At ff_passives_high the ring, divider and lock benches stopped on
a simulator failure, for two causes that lay in the benches, and once these were mended the whole
crossing ran again, by ``make crossing-ff_passives_high`` on a clean clone of commit 1143193 (2026-12-21), whose blocks
are those of 3d3a0a3. The tables give that second run for ff_passives_high, and a section below gives
what the first run found there. Every other bench ran in the first run, and every row that it prints
was met but the divider's rail row at ss_cold.

Ring bench
----------

==================  =======  ========  ========  ========  =======  ========  ========  ===========
Crossing            f_low    f_high    overlap   landing   drift    Kv flat   ILSB      pushing
                    (GHz)    (GHz)     (%)       (mV)      margin   (%)       (µA)      (MHz/mV)
==================  =======  ========  ========  ========  =======  ========  ========  ===========
ss_cold             1.691    7.125     89.0      14.3      0.073    23.1      4.23      -1.84
ff_hot_low          3.652    9.912     353.0     42.1      0.526    8.7       6.79      -1.94
ss_passives_low     3.328    9.610     144.7     5.7       0.273    19.5      6.51      -0.32
ff_passives_high    1.965    7.687     325.1     63.7      0.468    4.3       4.87      -3.73
==================  =======  ========  ========  ========  =======  ========  ========  ===========

Every crossing that ran covers 4.0 to 6.0 GHz with the tracker at its preset, with positive landing and
drift margins. The local gain at VMID moves by more than the plan's ±15 % over VMID ± the landing at
ss_cold and ss_passives_low (Kv flat), which signoff/pending lists as ring-gain-flatness. The tracker's
unity gain at M = 20 is 11.6, 15.6, 18.7 and 9.0 kHz at the four crossings.

Divider bench
-------------

==================  ============  =================  ============  ===========  ============
Crossing            ratio_errors  ratio_errors_rail  count_errors  delay (ps)   rail ring
                                                                                (GHz)
==================  ============  =================  ============  ===========  ============
ss_cold             0             3                  0             109.7        22.33
ff_hot_low          0             0                  0             91.9         23.34
ss_passives_low     0             0                  0             127.3        18.43
ff_passives_high    0             0                  0             73.0         32.29
==================  ============  =================  ============  ===========  ============

At ss_cold three of the nine ratios were miscounted with vctrl and vtrack at vdd, where the fastest band
runs at 22.3 GHz. Every ratio counted with the ring at VHI (7.19 GHz). The section on the mended divider
below gives the run of the divider that followed.

Pump bench
----------

==================  ==========================  ============  ==============  ===========
Crossing            phase error VLO/VMID/VHI    spur (dBc)    window_errors   window (ps)
                    (ps)
==================  ==========================  ============  ==============  ===========
ss_cold             -11.6 / -15.6 / 17.4        -52.5         0               214.8
ff_hot_low          -20.0 / -10.5 / 12.7        -46.1         0               231.0
ss_passives_low     -24.3 / -6.7 / 11.8         -60.1         0               289.0
ff_passives_high    -13.8 / 16.3 / 42.1         -43.4         0               152.8
==================  ==========================  ============  ==============  ===========

The largest static phase error, 42.1 ps at VHI at ff_passives_high, lies within the specification's
50 ps. There the varactors draw 375 nA from vctrl at VHI (326 nA at VMID), against 1 to 23 nA at the hot
crossings.

Phases bench
------------

==================  ========  ===========  ===========  ============  ===========
Crossing            gap (ps)  nominal gap  duty (%)     gate errors   power (mW)
==================  ========  ===========  ===========  ============  ===========
ss_cold             35.63     39.45        50.623       0             0.776
ff_hot_low          29.96     32.57        49.664       0             0.606
ss_passives_low     42.13     45.67        50.644       0             0.574
ff_passives_high    24.41     25.91        50.292       0             0.992
==================  ========  ===========  ===========  ============  ===========

Lock bench
----------

==================  ======  ====  ====  ==========  ======  ==============  =======  ========
Crossing            locked  band  trim  settled     held    run B slope     model    power
                                        (ns)        cycles  (µV/ps, r²)     error    (mW)
                                                                            (%)
==================  ======  ====  ====  ==========  ======  ==============  =======  ========
ss_cold             1       3     4     203.5       80      40.8, 0.996     5.87     1.063
ff_hot_low          1       25    4     111.5       103     87.5, 0.991     4.96     1.324
ss_passives_low     1       22    10    123.5       100     120.0, 0.991    6.18     1.298
ff_passives_high    1       4     0     35.5        122     32.2, 0.995     6.37     1.344
==================  ======  ====  ====  ==========  ======  ==============  =======  ========

At every crossing the loop locked, run B counted 24 ring cycles in every fb cycle with a correction of
the right sign, and the model agreed within the specification's 20 %. At ff_passives_high the band's
gain at the locking voltage is 6.87 GHz/V and the trim sits at its floor (0), so that crossing has no
trim left for a faster ring.

Model bench
-----------

The model bench ran at the four crossings later, as ``signoff sim signoff/mahclk.toml model`` with each
crossing's settings, side by side on a clean clone of commit 169be48 (2026-12-22), whose blocks are those
of this design. The crossings of the other benches were not run again then. Every figure is the loop
model on parameters measured on the schematic at the crossing, and the jitter is an estimate.

==================  ==========  ==========  ========  ========  ==========  ========  ==========
Crossing            crossover   crossover   margin    exact     cold start  slowest   jitter
                    min (MHz)   max (MHz)   (°)       margin    (µs)        M         (ps)
                                                      (°)
==================  ==========  ==========  ========  ========  ==========  ========  ==========
ss_cold             6.60        8.95        56.6      62.4      4.33        17        2.81
ff_hot_low          8.41        11.58       56.2      61.5      4.24        23        2.33
ss_passives_low     7.53        10.64       55.8      60.4      4.26        16        2.55
ff_passives_high    8.10        9.97        54.8      61.2      4.33        17        2.66
==================  ==========  ==========  ========  ========  ==========  ========  ==========

Every crossing meets the rows of the model bench: crossover within 6 to 12 MHz, a margin of at least 50°
with the Tref/2 sampling delay, a cold start within 8 µs and random jitter within 5 ps. The least
crossover, 6.60 MHz at ss_cold, comes from M = 16 (band 16, trim 10) at the slow end of the landing with
the pump's down current, where the local gain has fallen to 1.58 GHz/V. This is the flatness that
signoff/pending lists as ring-gain-flatness (23.1 % at ss_cold in the ring table), and it leaves the
crossover 0.60 MHz above its limit. The highest crossover, 11.58 MHz at ff_hot_low, comes from M = 17
with the tracker at its low end. At ff_passives_high the trim of M = 24 is at its floor (0), as in the
lock bench there.

The mended divider at ss_cold
-----------------------------

The prescaler and the program counter were mended for the rail with doubled wire loads
(doc/failures/divider-rail-doubled-load.rst), which also takes in the mend for this crossing
(doc/failures/divider-mode-control-rail.rst). The two benches that hold the divider ran again at ss_cold
only: the divider bench (``signoff sim signoff/mahclk.toml divider --corner ss_hot --at temp=-40`` on a
clean clone of commit 4cb6d7f, 2026-12-22) and the lock bench (the same with ``lock``, on a clean clone of
commit e961a72, whose circuits are those of 4cb6d7f, 2026-12-22). The other crossings were not run again
with the mended divider.

The divider counted every ratio at VHI and at the rail (ratio_errors 0, ratio_errors_rail 0,
count_errors 0), with the ring at 22.33 GHz at the rail and a divider delay of 90.8 ps (109.7 ps before).
The lock bench locked (band 3, trim 4): the first settling run settled 203.5 ns after closing and held 80
cycles, run B counted 24 ring cycles in every fb cycle with a slope of 40.5 µV/ps (r² 0.996), the model
error was 6.42 % and the power 1.065 mW.

First run at ff_passives_high
------------------------------

In the run of 3d3a0a3 the divider and lock benches stopped in the bias block's preset operating point,
ngspice naming nodes of its select decoder and power-down inverter (singular matrix at xbias0.lob, then
"Timestep too small" at xbias0.pdb). That deck held four bias blocks, one for each vsel code, and at this
crossing Newton needed more iterations than ngspice allows at one gmin step. Each block alone converges,
and a supply ramp settles every block at the same voltages, so the circuit has one state there. The
preset deck is now one deck a code (doc/failures/spice-preset-operating-point.rst). The ring bench had
repeated a run of band 63 at 100 steps a cycle, and that repeat ran, but its notice quoted ngspice's
"Timestep too small", which voids the run. The notice now names the first try instead
(doc/failures/ring-timestep.rst).

Drift after calibration
-----------------------

The ring bench holds the drift case in its own row, drift_margin, at every corner: band and trim are
chosen at each of the four supply-temperature ends with the worst landing, for M = 16 and 24, and the
tracker must bring the ring back to M·fref at VMID at the opposite end within its range, with the local
gain there within ±15 % of its value at calibration. Its figures at the crossings are in the ring table.
