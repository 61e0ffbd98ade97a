Design notes
============

Each entry is a failure met while the first cut was built, with its cause and
the fix now in the design. Figures come from the schematic unless an entry says
otherwise.

OTA
---

- The IB diode's source-gate voltage exceeded VDD. Cause: pfet_01v8 has a
  threshold near 1.0 V at these lengths. Fix: every PMOS is pfet_01v8_lvt.
- The input pair was left with about 80 mV of vds. Cause: nfet_01v8 first-stage
  loads need 0.72 to 0.75 V of vgs. Fix: the loads are nfet_01v8_lvt (0.46 to
  0.58 V).
- A0 was 39 to 43 dB with L = 0.35 um in the pair (gds of 33 uS). Fix: pair at
  L = 0.5 um and W = 600 um, PMOS loads at L = 1 um, 1 MOhm sense resistors.
- With the CMFB on the output stage alone, the first stage's common mode was
  undefined. Fix: a resistive sense on the first stage drives the load gates,
  and the drivers mirror the loads 2:1.
- The CM phase margin was 53 to 55 degrees with the crossing at 2.7 MHz. Cause:
  the 1 MOhm first-stage sense and the load gate capacitance made a pole near
  1 MHz. Fix: 50 fF bypass capacitors across the sense resistors (67 to 88
  degrees).
- With one OTA cell for both integrators, OTA2's DM phase margin was 46 to 50
  degrees. Fix: Cc raised from 0.8 to 1.2 pF with a 9 kOhm nulling resistor,
  at the cost of OTA1's GBW. A larger lead resistor in integrator 2 made the
  margin worse (49.7 to 45 degrees), so it was not used.
- The tail mirror at W/L = 2 needed 0.25 V of vds. Fix: W/L = 4, which leaves
  0.21 V of tail vds at ss_cold.

Stability bench
---------------

- Output over input of the loaded OTA gave a wrong GBW above 100 MHz, where the
  load current through the output impedance dominates. Fix: the GBW is read at
  the loop's unity-gain crossing.
- A Tian CM injection at the OTA's pins measured only the outer CM loop (about
  -40 dB), because the CMFB loop closes inside lpf_ota. Fix: the CM loop gain is
  taken from the response of the CMFB sense node to VCM, T / (1 + T). In a
  scratch copy with a Tian break inside the OTA it agreed within 1.5 degrees.
- ngspice keeps the first definition of a repeated subcircuit and ignores the
  later ones with a warning. The stability bench relies on this to place its
  probed integrators ahead of the product's definitions.

Benches
-------

- The three-tone window lost its first sample, so the f0/10 tone had less than
  one whole period and the f0 tone leaked. Fix: each record is cut at the last
  sample at or before the window's start.
- The VC1 search compared against 3.01 dB while the -3 dB measurement uses
  3.00 dB, a bias of 0.12 % in the tuning figure. Fix: both use 3.00 dB.
