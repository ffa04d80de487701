Operating point lost in the output path
=======================================

After the buffer tree was enlarged and the feedback delay lines of the phase generator were
lengthened, the operating point of the phases bench failed at tt. Every node of the blocks read NaN
after dynamic gmin, true gmin and source stepping, and ngspice gave up with a time step too small at
the first time point. The post-divider flops, the retiming flop and the cross-coupled NOR pair are
all bistable, and Newton found no way into one of their stable states.

The bench now ramps every supply from zero over 30 ps. The operating point is then the trivial
all-zero one, and every latch powers up in the transient as it would on the chip. This also
exercises the power-up behaviour of the enable path in every run.
