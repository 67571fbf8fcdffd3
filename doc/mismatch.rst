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
     - 11.67
     - 6.05
     - 2.84
     - 0
   * - offset
     - ss_cold
     - 30
     - 17.51
     - 8.75
     - 4.45
     - 0
   * - offset_raw
     - ff_hot
     - 30
     - 68.82
     - 17.32
     - 16.41
     - 
   * - offset_raw
     - ss_cold
     - 30
     - 82.13
     - 22.47
     - 19.33
     - 
