Preset operating point lost with four bias blocks in one deck
=============================================================

The preset deck of the bias block (blocks.presets, used by the divider, lock and model benches) held
one bias block for each of the four vsel codes. At ff, -40 °C, 0.735 V with R and C +20 % (`--corner
ff_cold --at rscale=1.2 --at cscale=1.2`, crossing run of commit 3d3a0a3, 2026-12-21) its operating
point failed in dynamic and true gmin stepping, source stepping and the transient operating point, and
the divider and lock benches stopped there. ngspice named the select decoder's output lob, the
internal node of the transmission gate's pmos (nptlo) and the power-down inverter's output pdb, all
nodes at a rail that only off devices touch.

The circuit has one state there. On copies of the failing deck (2026-12-21, schematic), a 20 ns
supply ramp run for 300 ns started every block through its kick path and settled at vpre 255.6147,
364.4261, 473.2375 and 400.6965 mV with vp at 433.8 mV and the kick node below 0.1 µV. Each block alone
in the same deck converged at the default settings in 0.2 to 0.4 s and gave the same voltages to
1 µV. Four blocks together converged with the Newton limit raised to 300 (`.option itl1=300`, 2.8 s)
or with rshunt = 1e10 (2.0 s), and failed with itl1 = 200 and with a .nodeset of the settled
reference, so the four blocks in one matrix need more than 200 iterations at one gmin step and the
default allows 100.

The preset deck is now run as four decks, one code each. At tt the four decks give the voltages of
the single deck to 0.01 µV, and at the crossing they converge in 0.3 s each, where the single deck
spent 72 s before it failed.

With this change the divider bench at that crossing (`signoff sim signoff/mahclk.toml divider --corner
ff_cold --at rscale=1.2 --at cscale=1.2` on a scratch copy of commit 3d3a0a3, 2026-12-21) met
divider_ratios and divider_ratios_rail (0 errors, 827.8 s of CPU), and the lock bench's pump, tracker,
lock window and bias-point runs at the crossing converged. The whole crossing then ran again by
``make crossing-ff_passives_high`` on commit 1143193 (2026-12-21), and every bench met its rows there,
the lock bench locking with a model error of 6.37 % (doc/crossings.rst).
