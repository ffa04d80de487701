Reference core that followed the passive spread
================================================

The ladder's top was the core voltage over the feedback tap, and the core voltage was the gate voltage of
a diode fed with the beta multiplier's current, n vt ln 8 over a passive resistor. That current goes as 1/R,
and at 0.9 µA the diode was in moderate inversion, so its voltage rose with the current more steeply than
n vt ln I. At the ss, 125 °C crossing with R and C 20 % low the current was 1.5 times that of ss_hot
(R 20 % high), the diode 40 mV higher and the top 0.643 V against 0.582 V, which left the pass device
22 mV at vdd 0.665 V: the regulator's loop gain at 1 kHz fell below unity at one load, so the rail did not
regulate there (supply bench at that crossing and a hand operating point of bias with the regulator and a
0.15 mA load, schematic, 2026-12-23, commit 26b1663). Over the three corners and the four crossings the top
spanned 0.530 to 0.643 V.

Fix: the core's resistance is part passive (rc, 11.25 kΩ) and part a long LVT device in triode with its
gate on the top (nr, l = 500 nm, eight fins, about a third of the core's drop at tt). nr does not follow the passive spread,
so at low R the current rises less than 1/R, and the current now runs through rt (a passive ratio to rc)
into a diode in weak inversion: the drop on rt falls at low R by about as much as the diode rises. With
R 20 % low at ss, 125 °C the diode rose 13.3 mV and the drop on rt fell 11.6 mV (hand operating point,
same set-up, on the first sizing at a core current of 0.57 µA). The top spans 0.572 to 0.582 V over the
three corners and 0.553 to 0.597 V at the crossings, and 0.585 V at the ss, 125 °C, R -20 % crossing
(80 mV of headroom), on the final sizing below.

Four sizings on the way missed and were changed:

- With the unit device kept at two fins the core current halved (0.5 µA), and with it the current that the
  ring regulator and the ladder's error amplifier mirror from c1: vreg settled 2.12 µs after pd fell at
  ss_hot, past the 1.024 µs bias state (supply bench at ss_hot, schematic, 2026-12-23). The unit device now
  has one fin, so its density and the mirrors' currents are about what they were (vreg settled in 0.75 µs
  at ss_hot on the next sizing).
- With rt at 150 kΩ the top was flat over temperature at ss (0.583 V at -40 °C, 0.578 V at 125 °C), and the
  ring's drift_margin at ss_hot fell to -0.028 (gain share of M = 16, band chosen at 0.735 V, -40 °C and
  run at 0.665 V, 125 °C; ring bench at ss_hot, schematic, 2026-12-23). The varactors' step rises when cold,
  and VMID, a share of the top, had followed it by the former core's 10 mV rise of the top from 125 °C to
  -40 °C. rt at 120 kΩ (15 kΩ after the eightfold scaling below) makes the top 15 mV higher at -40 °C than at 125 °C at ss; drift_margin at ss_hot is
  then 0.0169 (0.0075 with the former core), landing margin 9.32 mV and static phase error 41.56 ps (ring and
  pump benches at ss_hot, schematic, 2026-12-23).

- The first sizing that passed every block bench (core current 0.57 µA, rc 90 kΩ, rt 120 kΩ, feedback tap at
  0.612 of the top) failed its CI check run (commit c9ab8f7, 2026-12-23, SIGNOFF FAIL): the regulator's own
  noise at vreg at 1 MHz rose from 123 to 454 nV/√Hz at ss_hot (supply bench), the model's ring-regulator
  line at ss_hot, M = 16 from 1.15 to 3.50 ps and random_jitter to 4.79 ps against the limit of 5 (model
  bench). The core's noise voltage goes as one over the root of its current, so every device of the core is
  now eight times wider and every resistor an eighth (4.5 µA): the regulator's noise at 1 MHz at ss_hot was
  then 178 nV/√Hz (supply bench at ss_hot by hand, with the pass gate's 0.5 pF) and every voltage of the
  core stays where it was; the unit device has eight fins, so the mirrors on c1 keep their currents.
- In the same CI check run the model bench's filter preset at tt did not settle within its 200 ns: the top
  rang after the preset switch loaded the ladder (2.2 % of the step left in the last tenth of the run), and at
  ss_hot it came back with a slow tail (1.5 % with 1 pF on the pass gate). The self-referenced core (nr's gate
  on the top) lowers the ladder loop's gain, and the loop's 0.5 pF left it underdamped. With 3 pF from the
  pass gate to vdd the preset leaves 0.65 %, 0.44 % and 0.04 % at tt, ss_hot and ff_cold (hand runs of the
  model bench's preset deck, 2026-12-23).

The feedback tap moved from 0.55 to 0.609 of the top for the higher core voltage (0.353 V at tt); vhi and
the taps below it keep their shares.
