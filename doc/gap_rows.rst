.. Typed out by doc/gen/gap.tcl (make gap) from the gap testbench. Do not edit.

.. list-table::
   :header-rows: 1

   * - Corner
     - VC1, filter, 100 kHz (V)
     - VC1, master, 100 kHz (V)
     - Gap, 100 kHz (mV)
     - Gap, 100 kHz (%)
     - VC1, filter, 400 kHz (V)
     - VC1, master, 400 kHz (V)
     - Gap, 400 kHz (mV)
     - Gap, 400 kHz (%)
     - Gap, 400 kHz, master in its 100 kHz network (%)
   * - tt
     - 1.1274
     - 1.1233
     - 4.06
     - 1.13
     - 1.1367
     - 1.1233
     - 13.35
     - 3.37
     - 3.37
   * - ff_hot
     - 1.0113
     - 1.0101
     - 1.20
     - 0.50
     - 1.0138
     - 1.0100
     - 3.74
     - 1.52
     - 1.51
   * - ff_hot_passives_high
     - 1.2512
     - 1.2348
     - 16.40
     - 1.49
     - 1.2981
     - 1.2348
     - 63.33
     - 4.37
     - 4.37
   * - ss_cold
     - 1.2813
     - 1.2661
     - 15.17
     - 1.94
     - 1.3139
     - 1.2661
     - 47.83
     - 4.91
     - 4.91
   * - ss_cold_passives_low
     - 1.0915
     - 1.0895
     - 2.04
     - 0.97
     - 1.0945
     - 1.0895
     - 5.09
     - 2.35
     - 2.34
   * - ff_cold
     - 1.1017
     - 1.0979
     - 3.72
     - 1.20
     - 1.1110
     - 1.0979
     - 13.09
     - 3.80
     - 3.80
   * - ff_hot_low
     - 1.0930
     - 1.0875
     - 5.50
     - 1.33
     - 1.1049
     - 1.0875
     - 17.44
     - 3.77
     - 3.77
   * - ss_hot
     - 1.1590
     - 1.1539
     - 5.03
     - 1.11
     - 1.1686
     - 1.1539
     - 14.70
     - 2.99
     - 2.99
   * - Mean
     -
     -
     - 6.64
     - 1.21
     -
     -
     - 22.32
     - 3.38
     - 3.38
   * - Spread either way
     -
     -
     - 9.76
     - 0.73
     -
     -
     - 41.01
     - 1.87
     - 1.87
