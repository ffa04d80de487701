Divider bench over its CPU budget
=================================

The divider bench took 737 to 997 CPU-seconds a corner in the sign-off of 2026-12-21, and 1,415 s
at tt when run alone on the shared machine (`signoff sim signoff/mahclk.toml divider --corner tt`,
2026-12-21), against a budget of 480 s. Its ratio runs came to 1,218 s of that. Each of the 18 runs
started the ring and prescaler from zero, ran one whole count after the release before the first
judged fb edge, and stopped with room for a ring 3 % slower than the probe had shown. Every deck
carried the tight charge tolerance (chgtol = 1e-17), under which a fifth of the time points were
rejected, and a run at VHI needed up to 1.8 times the Newton iterations of the default.

The bench now runs as follows.

- The judged frames start at the first fb fall after the release. In reset the program counter
  holds its end-of-count state with fb high, so that fall opens the first whole count, and the
  count before the first fb rise is no longer simulated as a lead-in. Two frames between falls and
  the frame between the rises inside them are judged at each S.
- Each ring setting runs all nine swallow counts in one deck, two counts each, so that the ring and
  prescaler start once. S = 8 runs first, from the release. The count bits change halfway through
  the second frame of each count, at times predicted from the probed frequency, and a reload within
  two ring cycles of a change stops the bench, because it could load either count.
- The decks use the default charge tolerance. A deck that stops with a time step too small is
  repeated once with chgtol = 1e-17; none did at tt, ss_hot or ff_cold.
- The ring starts one edge from running, with the level shifter's coupling capacitor charged to
  the mean levels of the probe. It used to run 12 % fast for its first nanosecond at VHI, which
  took its step below 50 a cycle, and its output did not toggle for the first 0.3 ns.
- The maximum step is a fiftieth of the probed period (it was a fiftieth of a period 3 % longer),
  and the rail probe takes its step from a 25 ps period, since the rail ring runs at up to 32 GHz.

The whole bench at tt now takes 193,500 Newton iterations against 433,400, and its ratio decks
137,300 against 348,800. It took 741 s at tt, 768 s at ss_hot and 673 s at ff_cold (`signoff sim`
with two workers, 2026-12-21, shared machine), and 626 s at tt when the machine was otherwise idle,
so it is still over its budget. The CPU time of an iteration varied by 30 % between runs of the
same decks.

The remaining time is mostly what is judged. The two ratio decks hold 720 judged ring cycles at
50 steps a cycle, with 3.4 (rail) to 3.9 (VHI) Newton iterations a step over 324 devices, and a
device-iteration of BSIM-CMG costs 9.7 µs in a lone run of these decks. That is about 410 s at a
corner before the counting window (10 ns with the 304-device counter, 80 to 125 s), the probes and
the counter runs, so the budget cannot be met without judging less.
