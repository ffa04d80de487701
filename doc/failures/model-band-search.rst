Mode bands from the bank's sum
==============================

The first model bench predicted each mode's band from the bank, period0 plus the added period of
every set bit, scaled to the measured band nearest the target, and then looked for the two
neighbouring measured bands that bracket M·fref at VMID. On the first cut of the new ring the bank's
sum missed the measured bands by three codes near band 45, and the bands were not monotonic at some
carries (band 16 ran faster than band 8, band 36 well below band 35). No bracketing pair turned up in
four rounds and the bench stopped.

The bench now runs the controller's binary search itself, one bit at a time for all nine modes
together, on rings measured at VMID, and then compares the final code with its slower neighbour. The
mode's band is then the one the controller lands on at that corner, whatever the shape of the bank.
It costs about twenty single-ring runs, each read over four periods.
