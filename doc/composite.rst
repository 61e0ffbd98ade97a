Composite resistor and VC2 replica
==================================

Every filter resistor is one lpf_rmos, a differential sub-threshold R-MOSFET
composite after Worapishet and Khumsat, "Analysis and Design of Sub-Threshold
R-MOSFET Tunable Resistor", IEICE Transactions on Electronics, vol. E92-C
(section 2.2 for the T network and equations (7) and (8), section 2.3 for the
fixed-VC2 scheme). lpf_vc2 makes the auxiliary gate voltage VC2 that all four
composites share. All figures below are from the schematic.

Design
------

Each half is a T network. R2 runs from the drive node to a middle node. R1 in
parallel with M1 (gate VC1) runs from the middle node through a range switch to
the summing node. M2 (gate VC2) runs from the middle node through a range
switch to VCM. The 400 kHz network follows k = 1/4.

.. list-table:: lpf_rmos, per half
   :header-rows: 1

   * - Part
     - Unit
     - 100 kHz network
     - 400 kHz network
   * - R2
     - res_high_po 1 x 10 um (3.63 kOhm at tt)
     - 32 in series
     - 8 in series
   * - R1
     - same
     - 64 in series
     - 16 in series
   * - M1 (n1)
     - nfet_01v8_lvt 1 x 10 um
     - 6 in parallel
     - 24 in parallel
   * - M2 (n2)
     - same
     - 20 in parallel
     - 80 in parallel
   * - Switch, summing end
     - nfet_01v8_lvt 3 x 0.5 um
     - 2
     - 8
   * - Switch, M2 branch
     - same
     - 2
     - 8

.. list-table:: lpf_rmos ports
   :header-rows: 1

   * - Port
     - Function
   * - DP, DN
     - Drive nodes
   * - SP, SN
     - Summing nodes, virtual ground at 0.45 V
   * - VCM
     - Common-mode reference, end of the M2 branches
   * - VC1
     - M1 gates, 0.9 to 1.7 V
   * - VC2
     - M2 gates, from lpf_vc2
   * - SEL_LO, SEL_HI
     - Range switch gates, 0 V or VDDIO, exactly one high
   * - VSS
     - Bodies of every nfet and resistor

The M2 range switch sits between the middle node and M2, and M2's source is on
VCM. Note that this differs from the architecture, which places that switch at
the VCM end. With the switch at VCM, the M2 channels of the idle network follow
the drive through the idle R2, and their nonlinear gate charge pumps VC2 at
twice the tone. VC2 then rippled by 15 mV peak and the 100 kHz range gave a THD
of -28 dB at tt. With the switch at the middle node the idle M2 channels stay at
VCM. In the active network the switch sees at most about 0.13 V of swing in
series with roughly 40 kOhm of M2, so its on resistance changes by a negligible
share of the branch. This change needs the same review as any other
architecture change.

lpf_vc2 mirrors the 50 nA that lpf_bias sinks from IREP at 2:1 (pfet_01v8
2 x 4 um units) into one diode-connected M2 unit. The diode sits on VCM above
a res_high_po 0.35 x 50 um (about 50 kOhm, so I R is near 1 mV).

.. list-table:: lpf_vc2 ports
   :header-rows: 1

   * - Port
     - Function
   * - IREP
     - 50 nA sunk by lpf_bias
   * - VC2
     - Replica output to every M2 gate
   * - VCM
     - Common-mode reference, sinks the replica current
   * - VDDIO
     - I/O supply
   * - VSS
     - Ground

Unit pair fit
-------------

The fit testbench (``signoff sim signoff/lpf.toml fit --corner C``, run by
``make fit``) sweeps two units from 0.45 V plus and minus v/2 to a 0.45 V node,
body at 0, for v over +-0.4 V and VC from 0.8 to 1.7 V in 25 mV steps. It fits
i = c1 v + c3 v^3 at each VC. The table gives the +-0.4 V fit, c1 in uS and c3
in uA/V^3.

.. list-table::
   :header-rows: 1

   * - VC (V)
     - c1 tt
     - c3 tt
     - c1 ss_cold
     - c3 ss_cold
     - c1 ff_hot
     - c3 ff_hot
   * - 0.90
     - 0.11
     - 4.24
     - -0.01
     - 3.16
     - 0.42
     - 4.68
   * - 0.95
     - 0.44
     - 5.35
     - 0.15
     - 4.88
     - 0.94
     - 4.80
   * - 1.00
     - 1.04
     - 5.44
     - 0.56
     - 5.89
     - 1.69
     - 4.05
   * - 1.05
     - 1.91
     - 4.53
     - 1.26
     - 5.74
     - 2.61
     - 2.87
   * - 1.10
     - 2.99
     - 3.11
     - 2.26
     - 4.57
     - 3.64
     - 1.83
   * - 1.15
     - 4.18
     - 1.86
     - 3.47
     - 2.97
     - 4.69
     - 1.16
   * - 1.20
     - 5.40
     - 1.07
     - 4.78
     - 1.65
     - 5.74
     - 0.76
   * - 1.25
     - 6.63
     - 0.60
     - 6.12
     - 0.83
     - 6.78
     - 0.49
   * - 1.30
     - 7.84
     - 0.29
     - 7.46
     - 0.36
     - 7.81
     - 0.28
   * - 1.35
     - 9.04
     - 0.07
     - 8.78
     - 0.05
     - 8.82
     - 0.12
   * - 1.40
     - 10.23
     - -0.12
     - 10.09
     - -0.18
     - 9.82
     - -0.02
   * - 1.50
     - 12.54
     - -0.43
     - 12.64
     - -0.56
     - 11.76
     - -0.27
   * - 1.60
     - 14.75
     - -0.71
     - 15.09
     - -0.87
     - 13.61
     - -0.49
   * - 1.70
     - 16.85
     - -0.96
     - 17.42
     - -1.16
     - 15.37
     - -0.69
   * - c3 = 0
     - 1.368
     -
     - 1.360
     -
     - 1.391
     -

c3 changes sign about 0.4 V above M1's gate threshold, not 0.2 V as the
architecture estimated, so the tuned VC1 has more room at ss_cold than
planned. Below about 0.9 V the wide fit even gives a negative c1, because the
exponential tails of the sweep dominate it. The pair only sees about +-0.13 V
in the composite at 0.8 Vpp, so the testbench also fits +-0.15 V and uses that
fit for the design figures it prints (the sign change of that fit is 1.42 V at
tt, 1.41 V at ss_cold and 1.45 V at ff_hot).

Choice of sizes
---------------

R_eff must track 1/C of the MIM capacitors. The testbenches scale the 225 kOhm
target by a 31.47 um cap_mim_m3_1 square against its 2.000 pF at tt, which gives
200.6 kOhm at ss_cold and 254.4 kOhm at ff_hot (56.3, 50.2 and 63.6 kOhm in the
400 kHz range).

Equation (8) alone did not give a linear composite. Solved from the +-0.4 V
fit for n1 = n2 = 4 at VC1 = 1.05 V and VC2 = 0.91 V, it gives R2 = 116 kOhm
(32 units) and R1 = 493 kOhm (136 units), where the third-order model has no
cubic term at all. The transistors tuned to 225 kOhm at VC1 = 1.057 V, close to
the design point, but gave -34 dB, and -37 dB with M2 turned off. Two effects
that equation (2) leaves out explain most of it: the fifth and higher orders
of M1 at 0.8 Vpp, and the even-order common-mode swing of the middle nodes,
which mixes back into the differential current. The fit does predict the
small-signal R_eff well, so the tuned VC1 from the fit agrees with the
transistors within 1 mV at every corner.

We therefore picked the sizes from transistor-level static THD (DC transfer
curves of the flat T network at 0.8 Vpp, about 1400 candidate points over n1,
n2, R1, R2 and the replica current) at the three corners, keeping only points
whose tuned VC1 stays below the c3 sign change at ss_cold and well above
0.9 V at ff_hot. That search was a scratch script and is not kept in the
project, so only its outcome below can be rerun. The points that work have M2
carrying most of the R2 branch (n2 of 16 to 24 with VC2 at threshold). A small
n2 or a replica well below threshold gave -35 to -48 dB.

The chosen design does not satisfy equation (8) in the fitted coefficients.
The fit testbench prints delta_linear = 0.94 and delta_cubic = 4.85 at tt, so
the third-order model reads it as overcompensated (hd3_fit_db = -48.5 at tt,
-56.1 at ss_cold and -45.7 at ff_hot), while the transistors give -64, -73 and
-57 dB. The third-order fit is therefore used here for tuning and for the sign
check of fault R1 only.

Replica
-------

Figures from ``signoff sim signoff/lpf.toml vc2_op --corner C``, schematic,
with the four composites of lpf_core loading VC2.

.. list-table::
   :header-rows: 1

   * - Corner
     - VC2 (V)
     - Replica current (nA)
     - M2 vgs - vth (mV)
     - Mirror VSD (V)
     - VSD - vdsat (V)
     - Leakage on VC2 (%)
   * - tt
     - 0.978
     - 23.9
     - +2.0
     - 0.82
     - 0.76
     - 0
   * - ss_cold
     - 1.018
     - 23.7
     - -0.1
     - 0.60
     - 0.55
     - 0
   * - ff_hot
     - 0.929
     - 23.6
     - +7.7
     - 1.05
     - 0.99
     - 0

vth is the model's own threshold of a probe unit biased like M2 (source on VCM,
drain at VCM, body at 0). M2 sits at threshold, between -0.1 and +7.7 mV, and
not 0 to 50 mV below it as the architecture aims. The lower currents that put
it below threshold cost linearity at ff_hot (15 nA gave -49 dB there). The
models carry no gate leakage, so the leakage figure only covers junctions.

Measured composite
------------------

Figures from ``signoff sim signoff/lpf.toml rmos --corner C``, schematic: one
lpf_rmos with lpf_vc2, 200 Ohm per side from the drive, summing nodes held at
0.45 V. The testbench searches VC1 for the corner's target R_eff (AC, 1 kHz),
then takes THD of the summing-node current over two periods at 0.8 Vpp
differential, tone at one tenth of the corner. R_eff at the .param VC1 of
1.10 V is 233.5 kOhm (100 kHz) and 58.37 kOhm (400 kHz) at tt, a ratio of 4.00.

.. list-table::
   :header-rows: 1

   * - Corner
     - Range
     - Target (kOhm)
     - Tuned VC1 (V)
     - R_eff at 0.8 Vpp (kOhm)
     - THD (dB)
   * - tt
     - 100 kHz
     - 225.0
     - 1.112
     - 224.7
     - -63.9
   * - ss_cold
     - 100 kHz
     - 200.6
     - 1.245
     - 200.7
     - -72.6
   * - ff_hot
     - 100 kHz
     - 254.4
     - 1.005
     - 254.3
     - -56.8
   * - tt
     - 400 kHz
     - 56.3
     - 1.112
     - 56.4
     - -53.1
   * - ss_cold
     - 400 kHz
     - 50.2
     - 1.245
     - 50.3
     - -60.6
   * - ff_hot
     - 400 kHz
     - 63.6
     - 1.005
     - 64.0
     - -44.9

The tuned VC1 is 1.11 V at tt, slightly above the aim of 1.0 to 1.1 V, 1.25 V
at ss_cold (0.11 V below the c3 sign change) and 1.00 V at ff_hot (0.1 V above
the bottom of the range). The tuned VC1 from the fit testbench is 1.111, 1.245
and 1.004 V.

Open items
----------

- The 400 kHz network misses -55 dB at tt (-53.1 dB) and ff_hot (-44.9 dB).
  With VC2 from an ideal source the same run gives -65.9 dB at ff_hot, so the
  cause is VC2 ripple pumped by the active network's 80 M2 units at twice the
  40 kHz tone. VC2 is a node of about 1 MOhm loaded by the M2 gates. A bypass
  capacitor on VC2 only works when it is large (30 pF gives -56.4 dB and
  100 pF -63.5 dB at ff_hot), which is beyond the MIM budget and slows the
  start-up further. Running the replica as 16 units at 16 times the current
  gained only 4 dB. A VC2 with a low output impedance needs an architecture
  change.
- In the filter all four composites share VC2, so the pumping adds up. The
  100 kHz figures above are for one composite and are likely optimistic.
- VC2 has to charge the gates of 800 M2 units in lpf_core (up to about 65 pF
  at 84 fF per unit) from 25 nA, which can take milliseconds. The startup row
  allows 100 us. This has not been simulated here.
- Mismatch (offset and HD2 rows) and the passives-against-transistors
  crossings have not been run on this block.
