..
   Written by tools/mismatch.py from the run below. Do not edit.

The run below took the trim bench over fixed mismatch seeds, outside CI:

::

   make mismatch, which runs signoff sim signoff/kasgyr.toml trim --corner ss_cold,ff_hot --samples 30

The table gives the trimmed offset (row offset) and the offset before trim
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
     - 12.51
     - 5.79
     - 2.86
     - 0
   * - offset
     - ss_cold
     - 30
     - 14.26
     - 5.48
     - 4.19
     - 0
   * - offset_raw
     - ff_hot
     - 30
     - 39.11
     - 16.72
     - 11.21
     - 
   * - offset_raw
     - ss_cold
     - 30
     - 41.07
     - 17.00
     - 12.52
     - 
