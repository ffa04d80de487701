Integrating path whose output followed vdd
==========================================

The ring regulator's fast loop has a modest gain ahead of the pass, so an integrating amplifier was
added in parallel to raise its gain at low frequencies. Built as an nmos pair with a pmos mirror load,
its output sat on a node that the mirror referred to vdd, while it drove an nmos gate referred to
ground. The output moved 0.14 to 0.75 V per volt of vdd, the amplifier's gain of about 11 was used up
correcting its own disturbance, and the DC rejection from vdd to vreg worsened from 0.002 to 0.03 at tt
(regulator with bias, schematic, dc sweeps of vdd, 2026-12-23).

The amplifier is now a pmos pair comparing vmid with half of vreg over an nmos mirror, so its output is
referred to ground like the gate it drives. The shunt currents were also set a little above the half
tail, so that the integrating path always supplies part of the diode's current and never sits at its
lower rail. The DC rejection is then 0.006 at tt, 0.004 at ff_cold and 0.1 at ss_hot, where the pass
works with 80 mV across it.
