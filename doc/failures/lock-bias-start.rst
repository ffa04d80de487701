Whole-loop run started with the bias reference off
==================================================

The ten-cycle transistor run of the lock bench starts with uic, because the divider's dynamic flops
leave the whole loop without an operating point. Every node without an initial condition then starts
at zero, vdd included. When the supply source took vdd to its value in the first step, the 0.5 pF
capacitor from the bias block's mirror gate (vp) to vdd carried vp up with it, which turned the
reference mirror off, and the reference then restarted through its start-up circuit. That takes about
50 ns, longer than the run, so the pump current grew through all ten cycles. At ss_hot the vctrl step
for each picosecond of phase offset rose twentyfold from the fourth cycle to the tenth, and the
correction check failed: lock_corners read 0 at ss_hot and ff_cold in the sign-off run of the first
landing (tt passed).

The lock bench now finds the operating point of the bias block and the pump (pump enabled and idle,
vctrl held at the locking voltage) in a separate op run, and starts both transistor runs with those
node voltages and with every source-driven node at its source's value. A 2 ns check at ss_hot with
the deck of run A kept vp within 0.2 mV of its operating point (0.403 V), where it had started at
1.067 V before. The bias_point and run_op functions carry the op run; tests/test_spice.py reads node
voltages from written cases and from a kit run.
