Reference core that followed vdd
================================

The first reference core for the regulated ladder was a weak-inversion beta multiplier run from vdd,
its PTAT current mirrored into a diode and a series resistor. Operating points of the core alone at
vdd ± 40 mV (hand probe decks on the schematic, 2026-12-23) gave a core voltage that moved 0.05 to
0.14 V per volt of vdd over tt, ss_hot, ff_cold and the two temperature crossings, and up to 0.65 V/V
with 1 µm devices, which left the ladder's top moving 0.1 to 0.2 V/V through its 1/0.55 gain. The
mirror copying the core current into the diode saw the whole supply change across its drain, and with
the longer devices the core left weak inversion.

The core now runs from the ladder's regulated top, whose loop it sets. Its own supply sensitivity then
multiplies that of the loop, and the positive feedback through the core stays below 0.2. The top moves
0.005 V/V at tt and ff_cold and 0.04 V/V at ss_hot, where the ladder's pass has 80 mV across it. A
resistor of 20 MΩ from the top into the core's unit device starts it, and the pass gate's 10 MΩ
pull-down starts the ladder's loop while the core is still off.
