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
     - -0.01225 mV
     - 1.39 mV
     - 3.771 mV
     - -10 to 10
     - 0
   * - offset_untrimmed
     - ss_cold temp=27
     - schematic
     - 200
     - 0.04965 mV
     - 1.36 mV
     - 3.611 mV
     - -10 to 10
     - 0
   * - offset_untrimmed
     - ff_hot temp=27
     - schematic
     - 200
     - -0.09845 mV
     - 1.75 mV
     - 4.87 mV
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
     - 0.1799 mV
     - 0.116 mV
     - 0.4505 mV
     - at most 1.5
     - 0
   * - offset_trimmed
     - ss_cold
     - schematic
     - 100
     - 0.3967 mV
     - 0.266 mV
     - 1.21 mV
     - at most 1.5
     - not judged, the row holds at tt only
   * - offset_trimmed
     - ff_hot
     - schematic
     - 100
     - 0.5519 mV
     - 0.37 mV
     - 1.75 mV
     - at most 1.5
     - not judged, the row holds at tt only
   * - offset_trimmed_corners
     - tt
     - schematic
     - 100
     - 0.6359 mV
     - 0.325 mV
     - 1.651 mV
     - at most 5
     - 0
   * - offset_trimmed_corners
     - ss_cold
     - schematic
     - 100
     - 0.801 mV
     - 0.418 mV
     - 2.151 mV
     - at most 5
     - 0
   * - offset_trimmed_corners
     - ff_hot
     - schematic
     - 100
     - 0.7119 mV
     - 0.337 mV
     - 1.75 mV
     - at most 5
     - 0

No sample lies beyond its row's limit.
