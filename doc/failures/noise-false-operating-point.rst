Ring noise from a false operating point
=======================================

The ring's noise runs held only the stage nodes and the ring supply and left the taps and the output
drivers to find their own operating point. Where a stage node overshoots vdd (0.671 V at ss_hot, vdd
0.665 V), the operating point of the tap inverter on it converged, with no warning, on a solution with the
PMOS's inner drain at -19,600 V and 2e7 A from vdd. That device's noise current then read 9e-10 A²/Hz into
the stage node, and the ring's share of the estimate came out at 5.6 µs.

Every node that the ring's devices drive (all but the rails, the controls and the bank's switched plates)
is now held at its voltage from the impulse-sensitivity run, and each bias point's operating point is
printed and checked: a node voltage, inner nodes of the models included, more than 0.5 V outside the
supplies or a branch current above 0.1 A fails the run.

With the reference core of part-triode resistance the same deck at ss_hot, M = 24, converged again on a
false point with every held node in place: the inner drain of a tap inverter's PMOS (bi3p) at -6,687 V and
6.7 MA through the vreg source, which the check caught and the model bench stopped (model bench at ss_hot,
schematic, 2026-12-23). Repeating the operating point or lowering gmin found the same point; with
.option rshunt=1e12 (a resistor from every node to ground, as the supply bench's chain decks already have)
the operating point lay inside the supplies (hand runs of the failed deck). The ring's noise decks now set
it. Each shunt's thermal noise current, 1.3e-16 A/√Hz at 125 °C, lies orders under the devices' noise
currents into the kick node.

With the reference core at 4.5 µA the same deck at ss_hot, M = 24, with the shunts at 1e12 ohm found a
false point at the last of its 48 bias points: the bank driver bi3 at 0.715 V, above vdd, the inner
drain of its PMOS at -5,410 V and a branch current of -4.3e9 A in the band source, which the check
caught and the model bench stopped (model bench at ss_hot, schematic, 2026-12-23). The same deck with
gmin stepped by 3 found the same point; with the shunts at 1e11 ohm every one of the 48 bias points lay
inside the supplies (hand runs of the failed deck). A deck in which a bias point finds a false point is
now run once more with the shunts at 1e11 ohm, its first folder kept beside the repeat
(ring_noise_shunt); a false point in the repeat stops the bench. A 1e11 ohm shunt's noise current,
4.7e-16 A/√Hz at 125 °C, still lies orders under the devices'.
