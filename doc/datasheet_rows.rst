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
     - 0.08881
     - 0.08881
     - 0.08881
     - dB
     - pass
     - func
     - transistors, lpf_rmos extracted, other cells schematic
   * - function
     - at most 0.5
     - 0.078
     - 0.08881
     - 0.1164
     - dB
     - pass
     - func
     - transistors, lpf_rmos extracted, other cells schematic
   * - tune_100k
     - at most 2
     - 0.004482
     - 0.02106
     - 0.02106
     - %
     - pass
     - tune
     - transistors, lpf_rmos extracted, other cells schematic
   * - tune_400k
     - at most 2
     - 0.006733
     - 0.009528
     - 0.01338
     - %
     - pass
     - tune
     - transistors, lpf_rmos extracted, other cells schematic
   * - thd_100k
     - at most -45
     - -75.59
     - -64.02
     - -59.62
     - dB
     - pass
     - thd
     - transistors, lpf_rmos extracted, other cells schematic
   * - thd_100k_stretch
     - at most -55 (stretch)
     - -75.59
     - -64.02
     - -59.62
     - dB
     - not judged
     - thd
     - transistors, lpf_rmos extracted, other cells schematic
   * - thd_400k_stretch
     - at most -55 (stretch)
     - -71.82
     - -61.87
     - -60.2
     - dB
     - not judged
     - thd
     - transistors, lpf_rmos extracted, other cells schematic
   * - hd2_mismatch
     - at most -50
     - -136.7
     - -76.45
     - -76.45
     - dBc
     - pass
     - hd2
     - transistors, lpf_rmos extracted, other cells schematic
   * - offset_100k
     - at most 6
     - 2.857
     - 2.857
     - 2.857
     - mV
     - pass
     - offset
     - transistors, lpf_rmos extracted, other cells schematic
   * - offset_400k
     - at most 6
     - 2.858
     - 2.858
     - 2.858
     - mV
     - pass
     - offset
     - transistors, lpf_rmos extracted, other cells schematic
   * - pm_ota
     - at least 55
     - 60.51
     - 64.83
     - 83.52
     - deg
     - pass
     - stab
     - transistors, lpf_rmos extracted, other cells schematic
   * - pm_cmfb
     - at least 55
     - 67.5
     - 77.33
     - 101.7
     - deg
     - pass
     - stab
     - transistors, lpf_rmos extracted, other cells schematic
   * - startup
     - at most 100
     - 0
     - 16.39
     - 17.53
     - us
     - pass
     - start
     - transistors, lpf_rmos extracted, other cells schematic
   * - supply_current
     - at most 300
     - 278.2
     - 278.2
     - 278.2
     - uA
     - pass
     - supply
     - transistors, lpf_rmos extracted, other cells schematic
   * - model_f3db
     - at most 3
     - 0.8702
     - 0.9055
     - 1.718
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
     - 57.76
     - 82.84
     - 84.32
     - deg
     - pass
     - loops
     - transistors, lpf_rmos extracted, other cells schematic
   * - pm_vc2
     - at least 55
     - 78.76
     - 78.89
     - 79.11
     - deg
     - pass
     - loops
     - transistors, lpf_rmos extracted, other cells schematic
   * - tail_headroom
     - at least 20
     - 35.74
     - 249.1
     - 265.3
     - mV
     - pass
     - ota_op
     - transistors, lpf_rmos extracted, other cells schematic
