Skewed-corner sweep
===================

Written by ``benches/skewed.tcl`` (``make skewed``) from schematic runs of the
whole DCO, 34 ns each, enabled at 10 ns, typical resistors and
capacitors. Start-up is timed as in the startup bench; swing is rf_out's
peak-to-peak after 22 ns.

.. list-table::
   :header-rows: 1

   * - process
     - temp (C)
     - vdd (V)
     - code
     - f_out (GHz)
     - start-up (ns)
     - swing (V)
   * - sf
     - -20
     - 1.08
     - (0,0)
     - failed: only 18 rising edges through 0.54 after 22e-9 s, need at least 24
     - -
     - -
   * - sf
     - -20
     - 1.08
     - (15,63)
     - 2.5240
     - 0.395
     - 0.987
   * - sf
     - -20
     - 1.32
     - (0,0)
     - failed: only 19 rising edges through 0.66 after 22e-9 s, need at least 24
     - -
     - -
   * - sf
     - -20
     - 1.32
     - (15,63)
     - 2.5481
     - 0.441
     - 1.396
   * - sf
     - 85
     - 1.08
     - (0,0)
     - failed: only 20 rising edges through 0.54 after 22e-9 s, need at least 24
     - -
     - -
   * - sf
     - 85
     - 1.08
     - (15,63)
     - 2.6682
     - 0.314
     - 0.693
   * - sf
     - 85
     - 1.32
     - (0,0)
     - failed: only 20 rising edges through 0.66 after 22e-9 s, need at least 24
     - -
     - -
   * - sf
     - 85
     - 1.32
     - (15,63)
     - 2.6884
     - 0.349
     - 1.381
   * - fs
     - -20
     - 1.08
     - (0,0)
     - failed: only 18 rising edges through 0.54 after 22e-9 s, need at least 24
     - -
     - -
   * - fs
     - -20
     - 1.08
     - (15,63)
     - 2.5563
     - 0.323
     - 1.153
   * - fs
     - -20
     - 1.32
     - (0,0)
     - failed: only 19 rising edges through 0.66 after 22e-9 s, need at least 24
     - -
     - -
   * - fs
     - -20
     - 1.32
     - (15,63)
     - 2.5818
     - 0.351
     - 1.397
   * - fs
     - 85
     - 1.08
     - (0,0)
     - failed: only 20 rising edges through 0.54 after 22e-9 s, need at least 24
     - -
     - -
   * - fs
     - 85
     - 1.08
     - (15,63)
     - 2.6924
     - 0.264
     - 1.101
   * - fs
     - 85
     - 1.32
     - (0,0)
     - failed: only 20 rising edges through 0.66 after 22e-9 s, need at least 24
     - -
     - -
   * - fs
     - 85
     - 1.32
     - (15,63)
     - 2.7168
     - 0.283
     - 1.384

Points that failed: 8 of 16.
