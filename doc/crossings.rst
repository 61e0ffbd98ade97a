Crossings
=========

The locked corners pair slow process with low supply and cold, and fast
process with high supply and hot. We also run each block's shortest testbench
where one extreme meets the other extreme of something else:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VDD
     - Temperature
     - Passives
     - VDDIO
   * - ss_hot
     - ss
     - 1.1 V
     - 70 C
     - typical
     - 1.62 V
   * - ff_hot_low
     - ff
     - 1.1 V
     - 70 C
     - typical
     - 1.62 V
   * - ff_cold
     - ff
     - 1.3 V
     - 0 C
     - typical
     - 1.98 V
   * - ss_cold_passives_low
     - ss
     - 1.1 V
     - 0 C
     - res and cap low
     - 1.62 V
   * - ff_hot_passives_high
     - ff
     - 1.3 V
     - 70 C
     - res and cap high
     - 1.98 V

``make crossings`` runs tune (both ranges), stab, start (the two 10 us ramp
cases, core first and I/O first) and thd (100 kHz range) at all five, from
``signoff/crossings/lpf_crossings.toml``, with the extracted lpf_rmos and
schematic OTAs, replica and bias. It is not part of CI. In its last run on
8 cores, tune, stab, loops and thd took 43 s and start 1 min 26 s.

Results
-------

From the last ``make crossings``. Each stab figure is the worst over both
ranges, both OTAs and VC1 = 0.9, 1.3 and 1.7 V. The limits are those of the
rows with the same figures (tune 2 %, pm_ota and pm_cmfb 55 degrees, startup
100 us, thd_100k_stretch -55 dB).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Tuned VC1 (100 kHz, 400 kHz)
     - Tuning error, worse range
     - DM margin
     - CM margin
     - CMFB gain
     - Start-up
     - THD, 100 kHz
   * - ss_hot
     - 1.159 V, 1.169 V
     - 0.010 %
     - 63.6 deg
     - 75.6 deg
     - 29.8 dB
     - 12.6 us
     - -71.4 dB
   * - ff_hot_low
     - 1.093 V, 1.105 V
     - 0.023 %
     - 64.6 deg
     - 73.9 deg
     - 29.5 dB
     - 16.8 us
     - -70.3 dB
   * - ff_cold
     - 1.102 V, 1.111 V
     - 0.009 %
     - 64.4 deg
     - 73.4 deg
     - 28.6 dB
     - 15.2 us
     - -60.7 dB
   * - ss_cold_passives_low
     - 1.092 V, 1.094 V
     - 0.076 %
     - 60.5 deg
     - 70.8 deg
     - 27.9 dB
     - 10.6 us
     - -59.4 dB
   * - ff_hot_passives_high
     - 1.251 V, 1.298 V
     - 0.009 %
     - 60.6 deg
     - 73.6 deg
     - 30.6 dB
     - 17.7 us
     - -75.6 dB

Every block works at every crossing and every figure meets its row. The
loaded GBW there is 24.7 to 30.0 MHz for lpf_ota1 and 35.3 to 43.2 MHz for
lpf_ota2, and every OTA output sits within 5.1 mV of VCM. The CMFB gain is the
output CM loop's return ratio at 10 Hz, least in the 400 kHz range.
``signoff/lpf_crossing_rows.toml`` holds pm_cmfb at ff_hot_low and ff_cold in
CI.

Failures met
------------

Three earlier runs of the same target failed:

- With the OTAs sized before their bandwidth work (Miller capacitors of 2.1
  and 2.3 pF), the DM margin was 53.3 degrees at ss_cold_passives_low and
  51.2 degrees at ff_hot_passives_high, against 55 degrees. The OTAs were sized
  again (see the design notes, section OTA bandwidth). Both crossings are now
  corners of ``signoff/lpf.toml`` as well, so CI holds every row there.
- At ff_cold the VC1 search of the 100 kHz range stopped after its 8 secant
  steps, and tune printed a 4.80 % error. The search now takes Illinois steps
  once the root is bracketed (see the design notes, section Benches).
- start stopped at every crossing on an unknown kit cell, because its cell
  list lacked the cells of lpf_ctrl, which start simulates. The list is now
  that of ``signoff/lpf.toml``.
