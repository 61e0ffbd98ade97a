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
     - 1.1275
     - 1.1233
     - 4.13
     - 1.15
     - 1.1371
     - 1.1233
     - 13.78
     - 3.48
     - 3.48
   * - ff_hot
     - 1.0113
     - 1.0101
     - 1.24
     - 0.51
     - 1.0142
     - 1.0100
     - 4.14
     - 1.66
     - 1.66
   * - ff_hot_passives_high
     - 1.2517
     - 1.2348
     - 16.90
     - 1.53
     - 1.3001
     - 1.2348
     - 65.33
     - 4.46
     - 4.46
   * - ss_cold
     - 1.2810
     - 1.2661
     - 14.90
     - 1.91
     - 1.3139
     - 1.2661
     - 47.77
     - 4.92
     - 4.92
   * - ss_cold_passives_low
     - 1.0916
     - 1.0895
     - 2.14
     - 1.01
     - 1.0948
     - 1.0895
     - 5.31
     - 2.46
     - 2.45
   * - ff_cold
     - 1.1016
     - 1.0980
     - 3.60
     - 1.16
     - 1.1106
     - 1.0979
     - 12.68
     - 3.69
     - 3.68
   * - ff_hot_low
     - 1.0931
     - 1.0875
     - 5.58
     - 1.35
     - 1.1055
     - 1.0875
     - 18.00
     - 3.89
     - 3.89
   * - ss_hot
     - 1.1590
     - 1.1539
     - 5.09
     - 1.12
     - 1.1692
     - 1.1539
     - 15.24
     - 3.10
     - 3.09
   * - Mean
     -
     -
     - 6.70
     - 1.22
     -
     -
     - 22.78
     - 3.46
     - 3.45
   * - Spread either way
     -
     -
     - 10.20
     - 0.71
     -
     -
     - 42.55
     - 1.79
     - 1.80
