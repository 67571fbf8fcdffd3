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
     - 10.64
     - 3.87
     - 2.83
     - 0
   * - offset
     - ss_cold
     - 30
     - 13.70
     - 6.00
     - 3.67
     - 0
   * - offset_high
     - ff_hot gain_high=1
     - 30
     - 12.97
     - 4.49
     - 3.69
     - 0
   * - offset_high
     - ss_cold gain_high=1
     - 30
     - 11.31
     - 5.03
     - 2.98
     - 0
   * - offset_raw
     - ff_hot
     - 30
     - 40.07
     - 16.14
     - 9.93
     - 
   * - offset_raw
     - ss_cold
     - 30
     - 43.51
     - 16.86
     - 11.33
     - 
