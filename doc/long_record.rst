Long mismatch record
====================

Written by fumtrim/record.py from the values that each command below left.

The core is simulated from its extracted layout and the other blocks from their schematics, which the netlist column names schematic as signoff does.

Offset before trim, 200 samples
-------------------------------

Made by::

   signoff sim signoff/comparator.toml offset --corner tt,ss_cold,ff_hot --samples 200

The table gives each row at each condition.

.. list-table::
   :header-rows: 1

   * - Row
     - Condition
     - Netlist
     - Count
     - Mean
     - Sigma
     - Worst
     - Limit
     - Misses
   * - offset_untrimmed
     - tt temp=27
     - schematic
     - 200
     - -0.0126 mV
     - 1.48 mV
     - -3.65 mV
     - -10 to 10
     - 0
   * - offset_untrimmed
     - ss_cold temp=27
     - schematic
     - 200
     - 0.018 mV
     - 1.43 mV
     - -3.95 mV
     - -10 to 10
     - 0
   * - offset_untrimmed
     - ff_hot temp=27
     - schematic
     - 200
     - -0.0537 mV
     - 1.88 mV
     - -5.269 mV
     - -10 to 10
     - 0

No sample lies beyond its row's limit.

Offset after trim, 100 samples
------------------------------

Made by::

   signoff sim signoff/comparator.toml trim --corner tt,ss_cold,ff_hot --samples 100

The table gives each row at each condition.

.. list-table::
   :header-rows: 1

   * - Row
     - Condition
     - Netlist
     - Count
     - Mean
     - Sigma
     - Worst
     - Limit
     - Misses
   * - offset_trimmed
     - tt
     - schematic
     - 100
     - 0.1719 mV
     - 0.116 mV
     - 0.3795 mV
     - at most 1.5
     - 0
   * - offset_trimmed
     - ss_cold
     - schematic
     - 100
     - 0.3863 mV
     - 0.306 mV
     - 1.45 mV
     - at most 1.5
     - not judged, the row holds at tt only
   * - offset_trimmed
     - ff_hot
     - schematic
     - 100
     - 0.5021 mV
     - 0.382 mV
     - 1.99 mV
     - at most 1.5
     - not judged, the row holds at tt only
   * - offset_trimmed_corners
     - tt
     - schematic
     - 100
     - 0.5964 mV
     - 0.382 mV
     - 1.81 mV
     - at most 5
     - 0
   * - offset_trimmed_corners
     - ss_cold
     - schematic
     - 100
     - 0.7824 mV
     - 0.472 mV
     - 2.211 mV
     - at most 5
     - 0
   * - offset_trimmed_corners
     - ff_hot
     - schematic
     - 100
     - 0.7045 mV
     - 0.393 mV
     - 1.99 mV
     - at most 5
     - 0

No sample lies beyond its row's limit.
