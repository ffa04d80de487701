Reference that rose with temperature into dropout
=================================================

With the core's PTAT current into a diode and a series resistor of 40 to 110 kΩ, the ladder's top came
out 30 to 60 mV higher at ss_hot than at ff_cold (hand probe decks on the schematic, 2026-12-23). At
ss_hot it reached 0.636 to 0.642 V against a supply of 0.665 V, the pass ran out of headroom and the
top then moved 0.7 to 0.98 V per volt of vdd. The diode, fed a current that itself rises with
temperature, has a much weaker negative temperature coefficient than a diode at fixed current, so the
series resistor's PTAT drop overcompensated it.

The resistor is gone: the core voltage is the diode's own, at the PTAT current. The ladder's top then
lies within ±2 % over the corners and crossings at 0.55 V of the core, and the feedback tap (vfour,
0.55 of the top) with a 75 kΩ core resistor puts it at 0.573, 0.585 and 0.566 V at tt, ss_hot and
ff_cold, and 0.594 and 0.552 V at the ss, -40 °C and ff, 125 °C crossings.
