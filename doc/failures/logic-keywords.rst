Port and signal names that are SystemVerilog keywords
=====================================================

The controller's pins were first named after the analog top's ports, ``force`` and ``ref``, and
the lock detector counted its clean cycles in a signal named ``inside``. All three are
SystemVerilog keywords, and Icarus stopped with a syntax error in the variable list of the lock
detector.

The pins are now ``force_en`` and ``refclk`` (``fbclk`` for symmetry), and the counters of the lock
detector are ``steady`` and ``flagged_run``. The analog top's ``force`` and ``ref`` connect to
``force_en`` and ``refclk``, as doc/controller.rst states.
