Second settling run started on an fb edge
=========================================

The second settling run closed the loop with fb 0.5 ns early, and its reference started at 0.5 ns, so
fb's edge one period before the closing pair fell at time zero. At ss_hot and ff_cold the operating
point did not converge with the behavioural divider's squaring chain halfway through that edge, and the
run started from given voltages instead (uic), with the chain's nodes at zero. The detector then paired
fb with the reference edge a cycle away, and the model, started as the step intends, came out 291.6 %
off the run at ss_hot (lock bench run of 2026-12-21).

The second run now closes with fb 0.75 ns early, a step of another size as well as sign, and its
reference starts at 3.5 ns. At time zero fb is then 0.31 of a cycle past its last rising edge, far from
either edge, and its first edge after time zero (2.75 ns) reaches the detector ahead of the first
reference edge (3.5 ns), which is the pairing of a leading fb. At ss_hot the run's operating point
converged and the model came within 2.72 % of it (lock bench run of 2026-12-21, schematic).
