.. Typed out by doc/gen/rows.tcl from /tmp/clean3/build/signoff/lpf/spec/values.csv. Do not edit.

.. list-table::
   :header-rows: 1
   :widths: 16 14 9 9 9 7 10 16

   * - Row
     - Limit
     - Min
     - Typical
     - Max
     - Unit
     - Bench
     - From
   * - function_tt
     - at most 0.5
     - 0.0819
     - 0.0819
     - 0.0819
     - dB
     - func
     - transistors
   * - function
     - at most 0.5
     - 0.0819
     - 0.0819
     - 0.125
     - dB
     - func
     - transistors
   * - tune_100k
     - at most 2
     - 0.005942
     - 0.02534
     - 0.02534
     - %
     - tune
     - transistors
   * - tune_400k
     - at most 2
     - 0.001345
     - 0.009936
     - 0.09707
     - %
     - tune
     - transistors
   * - thd_100k
     - at most -45
     - -75.68
     - -64.03
     - -59.56
     - dB
     - thd
     - transistors
   * - thd_100k_stretch
     - at most -55 (stretch)
     - -75.68
     - -64.03
     - -59.56
     - dB
     - thd
     - transistors
   * - thd_400k_stretch
     - at most -55 (stretch)
     - -72.21
     - -62.03
     - -60.28
     - dB
     - thd
     - transistors
   * - hd2_mismatch
     - at most -50
     - -112.4
     - -74.65
     - -74.65
     - dBc
     - hd2
     - transistors
   * - offset_100k
     - at most 6
     - 2.671
     - 2.671
     - 2.671
     - mV
     - offset
     - transistors
   * - offset_400k
     - at most 6
     - 2.666
     - 2.666
     - 2.666
     - mV
     - offset
     - transistors
   * - pm_ota
     - at least 55
     - 58.07
     - 64.86
     - 83.43
     - deg
     - stab
     - transistors
   * - pm_cmfb
     - at least 55
     - 76.92
     - 79.8
     - 117.9
     - deg
     - stab
     - transistors
   * - startup
     - at most 100
     - 0
     - 15.89
     - 22.39
     - us
     - start
     - transistors
   * - supply_current
     - at most 300
     - 288.1
     - 288.2
     - 288.2
     - uA
     - supply
     - transistors
   * - model_f3db
     - at most 3
     - 0.7885
     - 0.7885
     - 1.506
     - %
     - model
     - model and transistors
   * - logic_bench
     - at most 0
     - 0
     - 0
     - 0
     - 
     - logic
     - RTL and model
   * - logic_reset
     - at most 0
     - 0
     - 0
     - 0
     - 
     - logic
     - RTL
   * - flow_setup
     - at least 0
     - 34.97
     - 34.97
     - 34.97
     - ns
     - flow
     - routed netlist
   * - flow_hold
     - at least 0
     - 0.158
     - 0.158
     - 0.158
     - ns
     - flow
     - routed netlist
   * - flow_route
     - at most 0
     - 0
     - 0
     - 0
     - 
     - flow
     - routed netlist
