Crossing runs
=============

Every run on this page is of the blocks before the ring's regulated rail, with the ring drawing from vdd
and the presets as shares of vdd (commits 3d3a0a3, 1143193, 169be48, 4cb6d7f and e961a72, named below
with their runs). Of the present blocks only the supply bench has been run at the crossings (below).

Supply bench at the crossings
-----------------------------

The supply bench alone ran on commit 1e815ea at the four crossings (``signoff sim signoff/mahclk.toml
supply`` with the settings of the table below, by hand on the committed blocks, schematic,
2026-12-23). It completed at ff_hot_low only, and it did not give the regulator's headroom at the other
three.

================  ===========================================================================================
Crossing          Result
================  ===========================================================================================
ff_hot_low        supply_pushing 0.0388 MHz/mV, loop phase margin 89.8°, headroom 123.3 mV, DC rejection 0.023
                  (0.049 at 0.6 mA), rejection -27.5 dB at 10 MHz, start-up 525 ns
ss_passives_low   stopped: the regulator's loop gain at 1 kHz was below unity at one of the loads of 0.1 to
                  0.6 mA, so at ss, 125 °C and R -20 % the ring regulator does not regulate at every load
ss_cold           stopped: a dc sweep's operating point did not converge at -40 °C (timestep too small)
ff_passives_high  stopped: a transient aborted (timestep too small)
================  ===========================================================================================

The ss_passives_low result is a finding against the design. An operating point of bias and regulator
alone at that crossing (hand probe deck on the schematic, 2026-12-23) put the ladder's top at 0.643 V,
against 0.582 V at ss_hot with R +20 %, and the rail at 0.638, 0.624 and 0.605 V with 0.1, 0.3 and
0.6 mA drawn, where the rail then followed vdd by 0.78 to 0.92 V/V. The reference core's current scales
as 1/R, and at the higher current the core's diode sits well above weak inversion, so the top moves by
61 mV over the passive spread and leaves the regulator 22 mV of headroom. The two other stops lie in
the bench's decks and are not yet mended.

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
