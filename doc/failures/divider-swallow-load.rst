Swallow counter load that only worked from zero
===============================================

The first swallow counter formed its next state as the decremented count OR the loaded value, on
the grounds that the count has run down to 0 or 1 by every reload. That holds in steady operation
but not after power-down. With the program counter held in its end-of-count state, fb stays high and
pre keeps running, so the swallow counter saw a reload on every edge. Each edge ORed S=8 into a
decremented count, the low bits kept cycling, and the first fb interval after release at S=8 counted
23 ring cycles in place of 24 (tt, VHI and rail).

The count enable is now gated by the reload (run = mc and not rst), so a reload replaces the count
whatever it held. Every interval from the first fb edge after release counts 16 + S at all three
corners.
