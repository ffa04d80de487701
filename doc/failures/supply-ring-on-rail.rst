Ring run unchanged from the regulated rail
==========================================

The ring's stages and taps were moved to vreg, the ring regulator's output, which follows the
regulated ladder's top (0.572 V at tt, 0.58 V at ss_hot, 0.565 V at ff_cold), with the ladder's taps and
the tracker preset current scaled so that the presets keep their shares of the top and the pump's
reference keeps its 5.3 µA. The ring itself was not resized. The regulator holds vreg with a DC
rejection of 0.006 (tt), 0.1 (ss_hot) and 0.004 (ff_cold) and a loop phase margin of at least 79°
over loads of 0.1 to 0.6 mA at tt, ss_hot, ff_cold and both temperature crossings (regulator with bias,
schematic, hand probe decks, 2026-12-23).

Ring bench at tt on this rail (schematic, 2026-12-23), against the same bench on vdd (CI check run of
87d6294):

=========================  ================  ===============
Figure                     On vdd            On vreg
=========================  ================  ===============
landing_margin_mv          31.8              -15.7
kv_flat_pct                10.5              44.9
track_range_down_pct       (ring running)    100 (ring stops)
drift_margin               0.341             0.103
rail sensitivity (MHz/mV)  -2.01 (vdd)       -0.358 (vreg)
=========================  ================  ===============

The model bench at tt on the same blocks gave crossover_max_mhz 14.66 against the limit of 12 (M = 23,
trim 11, tracker at the bottom of its range) and phase_margin_deg 51.05, while random_jitter fell to
2.41 ps and the supply line gave 0.015 ps for 1 mV rms (model, on parameters of the schematic,
2026-12-23).

The ring was sized for a 0.7 V top. With 0.13 V less across it, the footer that the tracker drives
keeps only about 0.17 V, close to the edge of saturation, so the tracker's range and slope change, the
ring stops at the bottom of the tracker's swing, and the stage waveform moves 0.13 V down against a
VMID that moved only 0.06 V. The varactor's C-V step then no longer lies about VMID, and the local gain
over the landing span varies by 45 %, which also spreads the crossover after trim.

The supply bench on the same blocks (schematic, 2026-12-23) read the DC pushing through bias, regulator
and ring at the M = 20 lock point as -0.190 MHz/mV at tt, within the 0.23 of the project's own row,
and -0.744 MHz/mV at ss_hot, of which the rail carries only -0.016. The rest enters where the ring
still meets vdd, at the band switches, whose gates are driven to vdd, so that their on-resistance in
series with the bank capacitors moves with the supply. The ring alone at the ss_hot lock point (band
15, vctrl 0.278 V, vreg held at 0.5805 V) moved -0.662 MHz/mV with only the band gates raised by 10 mV
and -0.027 MHz/mV with only its vdd pin raised (hand probe deck on the schematic, 2026-12-23).

At ss_hot the regulator's DC rejection was 0.100 at 0.3 mA and 0.188 at 0.6 mA, with 92 mV of headroom, and from the release of pd the rail took 7.7 µs (tt) and
8.8 µs (ss_hot) to come within 1 % of its level, against the controller's 256 ns bias-settle state,
because the ladder's loop starts through a 10 MΩ pull-down on a 2 pF gate capacitor. The loop's phase
margin was 85° and 95° and its crossover 9 to 47 MHz, and the noise at vreg was 131 and 113 nV/√Hz at 1 MHz.

The fixes, each with the ring bench on the schematic (2026-12-23, by hand on the working tree):

* The band switches' gates are driven by two inverters on vreg (ring.sp), which leaves the ring's vdd
  pin as its only tie to the supply.
* VMID sits lower on the ladder. Probe decks of band 20 at tt and band 14 at ss_hot on their rails put
  the local gain's flat part at vctrl of 0.10 to 0.25 V and 0.175 to 0.30 V, against the old VMID
  share of 0.50 (0.29 V). The pump's sink sets the floor for VLO: with VLO at 0.25 of the top
  (0.156 V) the static phase error at ss_hot was 50.92 ps, and at 0.28 (0.163 V) 45.91 ps. VMID at
  0.43 then cost drift_margin at ss_hot (-0.036, the gain share of M = 16 from -40 to 125 °C), VMID
  at 0.40 left 0.55 mV of landing margin there, and VMID at 0.415 with VLO at 0.28 and VHI at 0.565
  gave landing margins of 16.0 and 9.0 mV, drift_margin 0.279 and 0.0075 and kv_flat_pct 15.1 and
  9.9 at tt and ss_hot. That last set is the design. A VLO lower than 0.28 of the top needs a pump
  whose sink stays in saturation below 0.16 V.
* The ladder feeds back from a tap at 0.55 of its top, which puts the rail at 0.571, 0.582 and 0.564 V
  at tt, ss_hot and ff_cold with the ring's draw, so that ss_hot keeps 83 mV of headroom and a DC
  rejection of 0.08.
* The ladder's loop starts through a kick that holds its pass on until the core's diode conducts, and
  the controller's bias-settle state lasts 256 reference cycles (1.024 µs), which covers the ring
  regulator's settling of 0.58 to 0.73 µs through its reference filter.
* The gain tap sits 0.06 of the top above VMID, so that ILSB over the gain step, which sets the loop
  gain after trim, is what it was on vdd, and the trim's constant in the controller serves as before.
