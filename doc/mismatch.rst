..
   Written by tools/mismatch.py from the run below. Do not edit.

The run below took the trim bench over fixed mismatch seeds, outside CI:

::

   make mismatch, which runs signoff sim signoff/kasgyr.toml trim --corner ss_cold,ff_hot --samples 30

The table gives the trimmed offset in the normal and the high gain setting
(rows offset and offset_high) and the offset before trim in the normal setting
(row offset_raw) at each corner, in mV, and the trimmed samples over 20 mV.

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Samples
     - Worst
     - Mean
     - Sigma
     - Misses
   * - offset
     - ff_hot
     - 30
     - 13.18
     - 5.96
     - 3.56
     - 0
   * - offset
     - ss_cold
     - 30
     - 15.81
     - 5.15
     - 3.67
     - 0
   * - offset_high
     - ff_hot gain_high=1
     - 30
     - 13.02
     - 5.02
     - 3.48
     - 0
   * - offset_high
     - ss_cold gain_high=1
     - 30
     - 11.26
     - 4.67
     - 2.91
     - 0
   * - offset_raw
     - ff_hot
     - 30
     - 42.01
     - 16.55
     - 10.77
     - 
   * - offset_raw
     - ss_cold
     - 30
     - 43.20
     - 16.75
     - 11.19
     - 
