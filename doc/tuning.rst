Tuning gap
==========

Today the system sets VC1 for every die. An on-chip loop will set it instead,
from a master lpf_rmos beside the four composites of the filter, on the same
VC1 and VC2. The loop's amplifier holds the master's summing side at VCM, its
drive side is stepped by 30 mV a half about VCM, and the loop balances the
master's DC current against a switched-capacitor reference of
1 / (f_REF C_S). C_S is cap_mim_m3_1 like the integrating capacitors, so a C_S
sized for f0 at tt tracks C over the corners, and the master balances where
its R_eff equals the ideal 1 / (2 pi f0 sqrt(2) C) of the corner.

The master sees only DC, so the filter's own tuned VC1 differs from the
master's balance. We call the difference the gap: the filter's tuned VC1
minus the master's balance, in mV, and in % of f3dB through the local slope
of f3dB against VC1. A loop with equal C_S in both ranges would leave f3dB low
by the gap in %. Each range will therefore get its own C_S, centred on its
mean gap, and the spread of the gap about that mean is the loop's systematic
error.

Testbench
---------

``benches/gap.tcl`` runs in ``make gap``, outside CI, at the five corners of
``signoff/lpf.toml`` and the three further crossings of
``signoff/crossings/lpf_crossings.toml``. At each corner it:

- searches the filter's tuned VC1 in each range on lpf_core, as ``tune``
  does, and reads the -3 dB frequency 2 mV either side for the slope;
- reads one 49.85 um square of cap_mim_m3_1 (5 pF at tt) at the corner, and
  takes the reference as the ideal R_eff for that capacitance;
- drives one lpf_rmos, with VC2 from lpf_bias and lpf_vc2, by 0.45 V plus and
  minus 30 mV, holds its summing nodes at the VCM pin, and finds the VC1 of
  its DC balance in each network by secant steps to 0.05 mV.

The last column gives the gap of the 400 kHz range with the master left in
its 100 kHz network, balanced against four times the 400 kHz reference. It
equals the column before it within 0.01 %, because the two networks scale
within 0.15 % (``signoff/lpf_rmos.toml``), so the master may stay in its
100 kHz network in both ranges.

Results
-------

The table comes from ``make gap`` on the design of this release, with the
extracted lpf_rmos and the schematics of lpf_ota1, lpf_ota2, lpf_vc2 and
lpf_bias. The eight corner runs took 26 s of wall time together.

.. include:: gap_rows.rst

- 100 kHz range: the gap is 1.21 % of f3dB on average, 0.73 % either way
  about it (0.50 % at ff_hot to 1.94 % at ss_cold).
- 400 kHz range: 3.38 % on average, 1.87 % either way (1.52 % at ff_hot to
  4.91 % at ss_cold, and 4.37 % at ff_hot_passives_high).

The slope of f3dB against VC1 at the tuned point runs from 0.07 %/mV
(ff_hot_passives_high, 400 kHz range) to 0.47 %/mV (ss_cold_passives_low), so
the gap in mV alone says little. With C_S centred on each range's mean, the
loop would leave the 100 kHz range within 0.8 % and the 400 kHz range within
1.9 %, against the 2 % of the tuning rows.

What sets the gap at ss_cold
----------------------------

ss_cold gives the largest gap in both ranges (15.2 mV, 1.94 %, and 47.8 mV,
4.91 %). We split it, before lpf_ota2's CMFB pair was made smaller (14.9 mV
and 47.8 mV then), in scratch copies of the VC1 search outside the project,
with behavioural OTAs in place of lpf_ota1 and lpf_ota2 and one change at a
time. Each OTA figure was taken from ``stab`` at ss_cold at VC1 = 1.3 V in
that range: loaded gain 66.4 dB and 59.6 dB (100 kHz) and 61.1 dB and 51.4 dB
(400 kHz), loaded GBW 22.1 MHz and 27.9 MHz, output common mode 4.5 mV and
3.8 mV below VCM. The master balances at 1.2661 V.

.. list-table::
   :header-rows: 1

   * - OTAs in the search
     - Gap, 100 kHz (mV)
     - Gap, 400 kHz (mV)
   * - Ideal (gain 1e5, no pole, outputs at VCM)
     - 1.7
     - 10.1
   * - Ideal, outputs at the common mode of the transistors
     - 4.8
     - 14.7
   * - Ideal, loaded gain of the transistors
     - 5.3
     - 21.1
   * - One pole at the loaded GBW of the transistors
     - 10.0
     - 47.3
   * - All three at once
     - 17.0
     - 66.5
   * - The transistors (``make gap``)
     - 14.9
     - 47.8

- The OTAs' loaded bandwidth sets most of the gap. The summing node is loaded
  by r times the conductance of the composites, so each integrator's time
  constant grows with r f0 / GBW, four times more in the 400 kHz range.
- The finite loaded gain adds about 11 mV in the 400 kHz range, where
  lpf_ota2 has only 51 dB, and the outputs' common mode, about 4 mV below
  VCM, adds 3 to 5 mV. We did not trace the common mode's path further.
- With ideal OTAs 10.1 mV remain in the 400 kHz range, which the middle
  nodes' lag and the lead resistors leave. In the 100 kHz range 1.7 mV remain.
- The one-pole OTAs overstate the bandwidth's share, since they lack the
  phase lead that the real OTAs' second stage and lead resistors give, and
  the changes do not add.

Only OTA bandwidth that tracks f0 over the corners would narrow the spread of
the 400 kHz range below its 1.9 % either way. A master that holds an OTA, as
the slaves do, would see the same loss, but at about 25 to 30 uA it needs
more current than the supply row leaves today (278.0 uA at tt with lpf_ctrl
counting, and 6 uA kept for the loop).
