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
     - nfet_01v8_lvt 0.5 x 5 um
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
a res_high_po 0.35 x 50 um (about 50 kOhm, so I R is near 1 mV). This replica
node is a 25 nA node, so it does not drive the M2 gates itself. A unity-gain
buffer copies it onto VC2.

The buffer is a single-stage OTA from VDDIO: an nfet_01v8 pair (8 x 4 um) with
a pfet_01v8_lvt mirror load (4 x 8 um). Its 4 uA tail comes from IREP through
eight more units of the replica mirror (200 nA) into an nfet_01v8 1 x 2 um
diode and 20 units of the same size. The M2 gates set the dominant pole at
VC2, so the loop needs no compensation. In a scratch step test with only
2 pF on VC2 it overshoots by less than 2 % at ss_cold and ff_hot. The pfet_01v8 load was dropped because its diode puts the mirror
node at 0.40 V at ss_cold and leaves the pair in triode (8.8 mV offset). The
long pair and load hold the systematic offset within 2 mV, which shifts M2's
overdrive one for one.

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

Unit transistor
---------------

The unit transistor is nfet_01v8_lvt 0.5 x 5 um. The counts below were chosen
with a 1 x 10 um unit of the same W/L, and the fit table, the search for sizes
and the replica and composite tables further down come from that earlier unit.
With it, the 80 M2 units of the 400 kHz network put about 1 pF on each middle
node, so every composite lagged by about 5.5 degrees at 4 f0 (1.6 MHz). In the
filter at tt this left the gain at 4 f0 0.69 dB below the ideal Butterworth
(AC, schematic), and the three-tone response error was 0.80 dB against the
0.5 dB of the function rows. The smaller unit has a quarter of the gate area.
With it the AC error at 4 f0 is 0.09 dB and the three-tone error 0.36 dB at tt
(``signoff sim signoff/lpf.toml func --corner tt``, schematic).

Figures with the 0.5 x 5 um unit, schematic:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Run
   * - c3 sign change, +-0.4 V fit (V)
     - 1.387
     - 1.385
     - 1.404
     - ``fit``
   * - c3 sign change, +-0.15 V fit (V)
     - 1.445
     - 1.436
     - 1.469
     - ``fit``
   * - VC2 (V)
     - 0.987
     - 1.031
     - 0.934
     - ``vc2_op``
   * - M2 vgs - vth (mV)
     - +3.2
     - +1.4
     - +8.7
     - ``vc2_op``
   * - Buffer offset (mV)
     - -0.3
     - -1.8
     - +1.1
     - ``vc2_op``

The fit's width and the unit's narrow channel move the pair's threshold, so the
c3 sign change sits within 20 mV of the earlier unit's. The filter's own tuned
VC1 and THD at each corner are in the results table of the README.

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
with the four composites of lpf_core loading VC2. The buffer offset is VC2
minus the replica node, and the buffer current is what VDDIO supplies beyond
IREP and the replica branch (bias branch and tail).

.. list-table::
   :header-rows: 1

   * - Corner
     - VC2 (V)
     - Replica current (nA)
     - M2 vgs - vth (mV)
     - Buffer offset (mV)
     - Buffer current (uA)
     - Mirror VSD - vdsat (V)
     - Pair VDS (V)
   * - tt
     - 0.978
     - 23.9
     - +1.8
     - -0.2
     - 4.07
     - 0.76
     - 0.63
   * - ss_cold
     - 1.017
     - 23.7
     - -1.8
     - -1.7
     - 4.03
     - 0.55
     - 0.35
   * - ff_hot
     - 0.930
     - 23.6
     - +8.8
     - +1.1
     - 4.12
     - 0.99
     - 0.93

vth is the model's own threshold of a probe unit biased like M2 (source on VCM,
drain at VCM, body at 0). M2 sits at threshold, between -1.8 and +8.8 mV, and
not 0 to 50 mV below it as the architecture aims. The lower currents that put
it below threshold cost linearity at ff_hot (15 nA gave -49 dB there with the
unbuffered replica). The pair VDS is that of the input device on the mirror
side, the smallest in the buffer. The models carry no gate leakage, and the
junction leakage on VC2 is below 1e-7 % of the replica current.

We checked start-up with a scratch testbench (not kept in the project): lpf_vc2
with 32 cap_mim_m3_1 31.47 um squares (about 64 pF) on VC2 in place of the
800 M2 gates, VCM held at 0.45 V, and IREP ramped with the core supply. The
table gives the time from the later supply at 90% to VC2 within 5 mV of its
final value. VC2 does not overshoot.

.. list-table::
   :header-rows: 1

   * - Corner
     - Ramp
     - VDDIO last (us)
     - VDDIO first (us)
   * - ss_cold
     - 10 us
     - 20.5
     - 26.6
   * - ss_cold
     - 1 ms
     - 0
     - 0
   * - ff_hot
     - 10 us
     - 12.7
     - 19.5
   * - ff_hot
     - 1 ms
     - 0
     - 4.3

Before the buffer, 25 nA charged the gates at about 2.6 ms per volt.

Measured composite
------------------

Figures from ``signoff sim signoff/lpf.toml rmos --corner C``, schematic: one
lpf_rmos with lpf_vc2, 200 Ohm per side from the drive, summing nodes held at
0.45 V. The testbench searches VC1 for the corner's target R_eff (AC, 1 kHz),
then takes THD of the summing-node current over two periods at 0.8 Vpp
differential, tone at one tenth of the corner. R_eff at the .param VC1 of
1.10 V is 233.2 kOhm (100 kHz) and 58.31 kOhm (400 kHz) at tt, a ratio of 4.00.

.. list-table::
   :header-rows: 1

   * - Corner
     - Range
     - Target (kOhm)
     - Tuned VC1 (V)
     - R_eff at 0.8 Vpp (kOhm)
     - THD (dB)
     - THD, unbuffered VC2 (dB)
   * - tt
     - 100 kHz
     - 225.0
     - 1.112
     - 224.4
     - -58.0
     - -63.9
   * - ss_cold
     - 100 kHz
     - 200.6
     - 1.241
     - 200.6
     - -67.0
     - -72.6
   * - ff_hot
     - 100 kHz
     - 254.4
     - 1.007
     - 253.8
     - -64.6
     - -56.8
   * - tt
     - 400 kHz
     - 56.3
     - 1.112
     - 56.1
     - -55.1
     - -53.1
   * - ss_cold
     - 400 kHz
     - 50.2
     - 1.241
     - 50.1
     - -63.6
     - -60.6
   * - ff_hot
     - 400 kHz
     - 63.6
     - 1.007
     - 63.3
     - -55.4
     - -44.9

The tuned VC1 is 1.11 V at tt, slightly above the aim of 1.0 to 1.1 V, 1.24 V
at ss_cold (0.12 V below the c3 sign change) and 1.01 V at ff_hot (0.1 V above
the bottom of the range). The tuned VC1 from the fit testbench is 1.111, 1.245
and 1.004 V.

The buffer gains 10 dB in both ranges at ff_hot. At tt and ss_cold the
100 kHz range lost 5 to 6 dB, and the buffer is not the cause. With VC2 from
an ideal source at the buffer's level (0.978 V at tt) the same testbench gives
-59.1 dB (100 kHz) and -59.3 dB (400 kHz), so the unbuffered figures at tt
were helped by the ripple on the high-impedance node. The same ideal source
gives -67.1 dB and -66.6 dB at 0.965 V, so THD at tt depends strongly on the
replica level.

Open items
----------

- The 400 kHz network misses -55 dB only narrowly at tt (-55.1 dB) and
  ff_hot (-55.4 dB). With VC2 from an ideal source (0.930 V) the same testbench
  gives -66.3 dB at ff_hot. The remaining cause is VC2 ripple pumped by the
  active network's 80 M2 units at twice the 40 kHz tone, about 1.1 mVpp
  through the buffer's closed-loop output impedance (1/gm of the pair).
  Doubling the tail to 8 uA gained only 1.6 dB (-57.0 dB at ff_hot), so more
  current is not a good trade. An output stage with a lower impedance, such
  as a flipped voltage follower, has not been tried.
- In the filter all four composites share VC2, so the pumping adds up, though
  the 65 pF of gates also lowers the impedance at 80 kHz. The figures above
  are for one composite.
- The whole-filter start-up row (``start``) has not been run with the buffer.
- Mismatch (offset and HD2 rows) and the passives-against-transistors
  crossings have not been run on this block. The buffer's random offset adds
  to M2's overdrive like the systematic one.
