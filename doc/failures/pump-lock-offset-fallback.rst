Lock offset returned for garbled samples
========================================

``lock_offset`` fell back to extending the line through the two samples nearest zero whenever
``zero_crossing`` raised. That error is raised for samples that do not bracket zero, which is the
intended case, but also for NaN, for a repeated offset and for charges that change sign twice. Each of
these came back as a number (NaN, the repeated offset itself, or a point on an arbitrary line), so the
static phase error could be printed from a failed run.

The samples are now checked first (two or more, finite, distinct offsets), and the line is extended
only when every net charge lies on one side of zero. Everything else goes to ``zero_crossing``, which
rejects a double crossing.
