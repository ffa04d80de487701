Lead-after-lock case
====================

The case that holds fb 1 ns ahead of the reference after lock failed twice for reasons in the
bench, not the controller.

In its first form it counted the cycles to unlock from the cycle in which the lead was scheduled
rather than the one in which it took effect, and read 10 where the controller gives 6 (two
retiming flops, four cycles outside the window). It now counts from the first cycle in which
early is high and asks for exactly six, so an unlock after three or five cycles outside fails.

In its second form it held vctrl through the two-cycle lead and the 60 cycles after it. Held
vctrl sits a little off the locked average, so fb drifted by 2.2 ps a cycle, about 130 ps in all,
and the next lead would have moved fb past its own edge. The hold is now released when the lead
is taken back, and the held lead is applied together with a new hold.
