Skewed-corner sweep
===================

Written by ``benches/skewed.tcl`` (``make skewed``) from schematic runs of the
whole DCO, 40 ns each, enabled at 10 ns, typical resistors and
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
     - 1.5212
     - 0.339
     - 1.160
   * - sf
     - -20
     - 1.08
     - (15,63)
     - 2.5241
     - 0.395
     - 0.987
   * - sf
     - -20
     - 1.32
     - (0,0)
     - 1.5333
     - 0.344
     - 1.396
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
     - 1.6312
     - 0.281
     - 1.144
   * - sf
     - 85
     - 1.08
     - (15,63)
     - 2.6683
     - 0.314
     - 0.693
   * - sf
     - 85
     - 1.32
     - (0,0)
     - 1.6431
     - 0.290
     - 1.385
   * - sf
     - 85
     - 1.32
     - (15,63)
     - 2.6885
     - 0.349
     - 1.381
   * - fs
     - -20
     - 1.08
     - (0,0)
     - 1.5424
     - 0.283
     - 1.160
   * - fs
     - -20
     - 1.08
     - (15,63)
     - 2.5564
     - 0.323
     - 1.153
   * - fs
     - -20
     - 1.32
     - (0,0)
     - 1.5564
     - 0.284
     - 1.397
   * - fs
     - -20
     - 1.32
     - (15,63)
     - 2.5819
     - 0.351
     - 1.397
   * - fs
     - 85
     - 1.08
     - (0,0)
     - 1.6547
     - 0.240
     - 1.144
   * - fs
     - 85
     - 1.08
     - (15,63)
     - 2.6927
     - 0.264
     - 1.101
   * - fs
     - 85
     - 1.32
     - (0,0)
     - 1.6665
     - 0.243
     - 1.385
   * - fs
     - 85
     - 1.32
     - (15,63)
     - 2.7169
     - 0.283
     - 1.384

Points that failed: 0 of 16.
