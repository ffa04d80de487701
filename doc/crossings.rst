Crossing runs
=============

Each block bench was run once outside sign-off at the crossings that the specification's ranges allow, by
the bench command under a scratch header equal to signoff's but for the corner values. These are schematic
figures. The lock bench ran once at each crossing through `signoff sim --at` (below).

Ring bench
----------

Ring, bias block and tracker of 2026-12-21, the ring bench command run under a scratch header equal to
signoff's but for the corner values (`make crossings` gives the same runs through `signoff sim --at`).
Schematic figures.

==========================================  =======  ========  ===========  ===========  ========
Crossing                                    f_low    f_high    overlap      landing      ILSB
                                            (GHz)    (GHz)     (%)          (mV)         (µA)
==========================================  =======  ========  ===========  ===========  ========
ss, -40 °C, 0.665 V, R and C +20 %          1.69     7.12      89           14.3         4.23
ff, 125 °C, 0.665 V, R and C -20 %          3.65     9.91      353          42.1         6.79
ss, 125 °C, R and C -20 %                   3.33     9.61      145          5.6          6.51
ff, -40 °C, 0.735 V, R and C +20 %          1.96     7.69      325          63.7         4.87
==========================================  =======  ========  ===========  ===========  ========

Every crossing covers 4.0 to 6.0 GHz with the tracker at its preset and a positive landing margin, so the
landing fault of the first ring at ss and -40 °C (-36.9 mV) is gone. The local gain at VMID stays within
±15 % over VMID ± the landing at the three corners but not at ss and -40 °C (23 %) or at ss with R and C
-20 % (19 %), and at ff, -40 °C, R and C +20 % it reaches 3.09 to 6.90 GHz/V. These runs came before the
last two fixes of the ring bench (leakage read over 8 cycles, short runs lengthened rather than coarsened),
which do not change the four figures of the table.

Divider bench
-------------

The divider and pump crossings below ran on the first ring and bias of 2026-12-20 and have not been run
again on the present ones.

==========================================  ============  ================  =============  ===========
Crossing                                    ratio_errors  ratio_errors_rail  count_errors  delay (ps)
==========================================  ============  ================  =============  ===========
ss, -40 °C, 0.665 V, R and C -20 %          0             0                 0              107.8
ff, 125 °C, 0.665 V, R and C +20 %          0             0                 0              90.7
==========================================  ============  ================  =============  ===========

Pump bench
----------

==========================================  ==========================  ============  ==============
Crossing                                    phase error VLO/VMID/VHI    spur (dBc)    window_errors
                                            (ps)
==========================================  ==========================  ============  ==============
ss, -40 °C, R and C +20 %                   -14.5 / 1.8 / 16.9          -44.6         0
ff, 125 °C, 0.665 V, R and C -20 %          -6.6 / 5.4 / 18.0           -34.5         0
ss, 125 °C, R and C -20 %                   -18.8 / -0.8 / 16.0         -45.9         0
ff, -40 °C, R and C +20 %                   -7.0 / 0.8 / 22.8           -40.3         0
==========================================  ==========================  ============  ==============

Phases bench
------------

The first two rows are from 2026-12-20. The third is `signoff sim signoff/mahclk.toml phases --corner
ff_cold --at temp=125 --at vdd=0.665` of 2026-12-21, with the maximum step at a fiftieth of the input
period.

==========================================  ========  ===========  ===========  ============
Crossing                                    gap (ps)  nominal gap  duty (%)     gate errors
==========================================  ========  ===========  ===========  ============
ss, -40 °C, 0.665 V, R and C -20 %          35.04     38.37        50.549       0
ff, 125 °C, 0.665 V, R and C +20 %          29.44     32.24        50.329       0
ff, 125 °C, 0.665 V, R and C -20 %          29.96     32.57        49.664       0
==========================================  ========  ===========  ===========  ============

The phases crossings ran before the gating run's en windows were lengthened (doc/failures/phases-gate-ratio-window.rst).

Lock bench
----------

`signoff sim signoff/mahclk.toml lock` with the crossing's `--corner` and `--at` settings as in the
Makefile's crossings target, 2026-12-21, the first row as given below the table and the others on the
lock bench of commit a27aafa less its last two changes (a failed operating point is not retried at other
steps, and a settling run started from given voltages begins at the tighter tolerance), which change how
long a run takes, not what it finds. Schematic, with the settling run's ring and dividers behavioural.

==========================================  ======  ==========  ======  ==============  =======  ========
Crossing                                    locked  settled     held    run B slope     model    power
                                                    (ns)        cycles  (µV/ps, r²)     error    (mW)
                                                                                        (%)
==========================================  ======  ==========  ======  ==============  =======  ========
ss, -40 °C, 0.665 V, R and C +20 %          1       203.5       80      40.6, 0.995     6.31     1.063
ff, 125 °C, 0.665 V, R and C -20 %          1       111.5       103     87.8, 0.992     4.69     1.324
ss, 125 °C, R and C -20 %                   1       119.5       101     120.0, 0.991    6.18     1.298
ff, -40 °C, 0.735 V, R and C +20 %          1       35.5        122     32.3, 0.995     6.02     1.344
==========================================  ======  ==========  ======  ==============  =======  ========

At ss and -40 °C the bench first stopped in its block measurements: the operating point of the bias
block alone (blocks.presets) did not converge, ngspice naming the power-down inverter's node
(xbias0.pdb), with gmin and source stepping both failing. Every operating point now carries a 10 pS
shunt on each node (doc/failures/spice-cold-operating-point.rst), and the row above is the lock bench of
commit 2628889 at that crossing (`signoff sim signoff/mahclk.toml lock --corner ss_hot --at temp=-40`,
2026-12-21): band 3, trim 4, 4.48 GHz/V at the locking voltage. Both settling runs started from given
voltages; the first stopped at 1e-17 and 20 ps, 178 ns in, and ran again at 5 ps, which led to the
5 ps start for such runs. The other three rows ran on the lock bench of commit a27aafa, as above.

At ff, -40 °C with R and C +20 % the band's gain at the locking voltage is 6.87 GHz/V and the trim sits at
its floor (0), so that crossing has no trim left for a faster ring. The model error is the worst of the
model against the two settling runs and run B's slope, as in the sign-off.

Drift after calibration
-----------------------

The ring bench holds the drift case in its own row, drift_margin, at every corner: band and trim are
chosen at each of the four supply-temperature ends with the worst landing, for M = 16 and 24, and the
tracker must bring the ring back to M·fref at VMID at the opposite end within its range, with the local
gain there within ±15 % of its value at calibration. The lock bench ran at the four crossings
(above).
