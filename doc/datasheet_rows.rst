.. Typed out by doc/gen/rows.tcl (make rows) from the last ``signoff run
   signoff/lpf.toml``, which ended PASS, at
   the corners tt, ss_cold, ff_hot, ss_cold_passives_low, ff_hot_passives_high. Do not edit.

.. list-table::
   :header-rows: 1
   :widths: 16 14 8 8 8 6 8 10 22

   * - Row
     - Limit
     - Min
     - Typical
     - Max
     - Unit
     - Result
     - Testbench
     - From
   * - function_tt
     - at most 0.5
     - 0.07838
     - 0.07838
     - 0.07838
     - dB
     - pass
     - func
     - transistors, lpf_rmos extracted, other cells schematic
   * - function
     - at most 0.5
     - 0.0739
     - 0.07838
     - 0.1267
     - dB
     - pass
     - func
     - transistors, lpf_rmos extracted, other cells schematic
   * - tune_100k
     - at most 2
     - 0.005206
     - 0.02091
     - 0.02091
     - %
     - pass
     - tune
     - transistors, lpf_rmos extracted, other cells schematic
   * - tune_400k
     - at most 2
     - 0.002253
     - 0.009158
     - 0.09928
     - %
     - pass
     - tune
     - transistors, lpf_rmos extracted, other cells schematic
   * - thd_100k
     - at most -45
     - -75.59
     - -64.05
     - -59.37
     - dB
     - pass
     - thd
     - transistors, lpf_rmos extracted, other cells schematic
   * - thd_100k_stretch
     - at most -55 (stretch)
     - -75.59
     - -64.05
     - -59.37
     - dB
     - not judged
     - thd
     - transistors, lpf_rmos extracted, other cells schematic
   * - thd_400k_stretch
     - at most -55 (stretch)
     - -71.87
     - -61.73
     - -60.08
     - dB
     - not judged
     - thd
     - transistors, lpf_rmos extracted, other cells schematic
   * - hd2_mismatch
     - at most -50
     - -132
     - -76.5
     - -76.5
     - dBc
     - pass
     - hd2
     - transistors, lpf_rmos extracted, other cells schematic
   * - offset_100k
     - at most 6
     - 2.861
     - 2.861
     - 2.861
     - mV
     - pass
     - offset
     - transistors, lpf_rmos extracted, other cells schematic
   * - offset_400k
     - at most 6
     - 2.864
     - 2.864
     - 2.864
     - mV
     - pass
     - offset
     - transistors, lpf_rmos extracted, other cells schematic
   * - pm_ota
     - at least 55
     - 60.45
     - 64.83
     - 83.56
     - deg
     - pass
     - stab
     - transistors, lpf_rmos extracted, other cells schematic
   * - pm_cmfb
     - at least 55
     - 70.81
     - 74.84
     - 85.66
     - deg
     - pass
     - stab
     - transistors, lpf_rmos extracted, other cells schematic
   * - startup
     - at most 100
     - 0
     - 16.45
     - 17.69
     - us
     - pass
     - start
     - transistors, lpf_rmos extracted, other cells schematic
   * - supply_current
     - at most 300
     - 278
     - 278
     - 278
     - uA
     - pass
     - supply
     - transistors, lpf_rmos extracted, other cells schematic
   * - model_f3db
     - at most 3
     - 1.012
     - 1.012
     - 1.783
     - %
     - pass
     - model
     - model and transistors
   * - logic_bench
     - at most 0
     - 0
     - 0
     - 0
     - 
     - pass
     - logic
     - RTL and model
   * - logic_reset
     - at most 0
     - 0
     - 0
     - 0
     - 
     - pass
     - logic
     - RTL
   * - flow_setup
     - at least 0
     - 34.82
     - 34.82
     - 34.82
     - ns
     - pass
     - flow
     - routed lpf_ctrl
   * - flow_hold
     - at least 0
     - 0.1372
     - 0.1372
     - 0.1372
     - ns
     - pass
     - flow
     - routed lpf_ctrl
   * - flow_route
     - at most 0
     - 0
     - 0
     - 0
     - 
     - pass
     - flow
     - routed lpf_ctrl
   * - pm_cm1
     - at least 55
     - 57.94
     - 82.84
     - 84.31
     - deg
     - pass
     - loops
     - transistors, lpf_rmos extracted, other cells schematic
   * - pm_vc2
     - at least 55
     - 78.81
     - 78.89
     - 79.06
     - deg
     - pass
     - loops
     - transistors, lpf_rmos extracted, other cells schematic
   * - tail_headroom
     - at least 20
     - 35.95
     - 249.2
     - 265.3
     - mV
     - pass
     - ota_op
     - transistors, lpf_rmos extracted, other cells schematic
