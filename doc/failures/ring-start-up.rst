Operating point of the ring
===========================

A ring has no stable operating point, and with the .ic on one stage the first Newton solve did not
converge. ngspice went into gmin stepping and printed singular matrix warnings on the internal nodes
of the varactors, which the log check of the time rejected.

The ring bench starts the transient from the initial conditions (uic) with one stage node of each
ring at 0 V. The rings start at once. The first three periods of each ring are not measured. Note that vstarve,
kicked up as the three headers charge their rails, takes about 1 ns to return to vss, so the fastest
bands are measured partly during that tail. At ss_hot, band 0 at VHI reads 8.118 GHz this way and
8.119 GHz from a window starting after 1 ns.
