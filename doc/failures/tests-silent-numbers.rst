Bench figures from garbled waveforms
====================================

Some bench functions returned a figure for an input that should have stopped the bench. The settling
figures averaged vctrl over the held cycles without looking at it, so a NaN gave a NaN locked voltage.
The transistor figures interpolated the two filter nodes, so a NaN there made the charge of the
cycles around it NaN and the sign check a plain fail. The ring figures took the lowest VLO frequency
with Python's ``min``, which passes over NaN, so a non-finite frequency of the slowest band went
unnoticed. The divider delay of the lock bench indexed the first ring edge and failed with
``IndexError`` when the ring had not started, and the landing error took ``max`` of an empty list when
no two candidate bands were neighbours.

Each now raises ``MeasureError`` with a message that names the cause. The synthetic tests of the bench
functions insert NaN into every waveform they read and require an exception.
