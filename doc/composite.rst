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

lpf_bias and lpf_vc2 make M2's gate voltage from the 10 uA IBIAS. The replica
node is VCM + I R + VGS(I), taken from diode-connected M2 units at M2's own
current density, so M2's overdrive is set by a current density and a resistor
and follows threshold over process and temperature. In weak inversion a change
of the replica current moves the overdrive by n Ut ln(I), about 36 mV per unit
of ln I at tt. The chain from IBIAS to the replica is therefore built from
large equal units, each an instance of its own, with every mirror out of deep
weak inversion.

.. list-table:: Bias chain and replica
   :header-rows: 1

   * - Part
     - Device and unit
     - Count
     - Current
   * - Reference diode
     - nfet_01v8_lvt 6 x 10 um
     - 4 in parallel
     - 10 uA (IBIAS)
   * - OTA1 and OTA2 mirrors
     - same
     - 1 each
     - 2.5 uA (IB1) and 2.5 uA (IB2)
   * - IREP sink
     - same
     - 19 in series
     - 125 nA
   * - Replica mirror, diode
     - pfet_01v8 3 x 20 um, on VDDIO
     - 1
     - 125 nA
   * - Replica mirror, output
     - same
     - 2 in parallel
     - 250 nA
   * - Replica diode
     - nfet_01v8_lvt 0.5 x 5 um (the M2 unit)
     - 10 in parallel
     - 25 nA each
   * - Replica resistor
     - res_high_po 1 x 13 um
     - 1
     - about 4.6 kOhm, so I R is 1.1 mV at tt

The series stack acts as one device 19 units long, so it divides the unit's
current by 19 without a narrow or short device. The first cut took its 50 nA
from a second stage of unequal devices of 0.5 to 2.5 um2 in weak inversion.
Their geometry-dependent thresholds made IREP 97 nA at tt, 54 nA at ss_cold and 152 nA at ff_hot,
so in the filter M2 sat 35, 5 and 68 mV above threshold (``vc2_op`` with the
first cut's cells), and one sigma of mismatch moved it by another 10.8 mV. With
the ten replica units in parallel their mean VT has a sigma of about 1.1 mV
against 3.5 mV for one unit.

The replica node is a 250 nA node, so it does not drive the M2 gates itself. A
unity-gain buffer copies it onto VC2.

The buffer is a single-stage OTA from VDDIO: an nfet_01v8 pair (20 x 4 um) with
a pfet_01v8_lvt mirror load (5 x 12 um). Its offset adds one for one to M2's
overdrive. The pair runs in moderate inversion and the load in strong
inversion, so the load's larger VT mismatch is divided by the ratio of their
gm. Its 4 uA tail comes from IREP through one more unit of the replica mirror
(125 nA) into an nfet_01v8 1 x 2 um diode and 32 units of the same size. The
M2 gates set the dominant pole at VC2, so the loop needs no compensation. The
pfet_01v8 load of an earlier version was dropped because its diode puts the
mirror node at 0.40 V at ss_cold and leaves the pair in triode (8.8 mV offset).
The long pair and load hold the systematic offset within 2 mV.

.. list-table:: lpf_vc2 ports
   :header-rows: 1

   * - Port
     - Function
   * - IREP
     - 125 nA sunk by lpf_bias
   * - VC2
     - Replica output to every M2 gate
   * - VCM
     - Common-mode reference, sinks the replica current
   * - VDDIO
     - I/O supply
   * - VSS
     - Ground

.. list-table:: lpf_bias ports
   :header-rows: 1

   * - Port
     - Function
   * - IBIAS
     - 10 uA reference, sunk
   * - IB1
     - 2.5 uA sunk from OTA1
   * - IB2
     - 2.5 uA sunk from OTA2
   * - IREP
     - 125 nA sunk from lpf_vc2
   * - VDD
     - Core supply, kept for the pin order and unused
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
     - 1.032
     - 0.933
     - ``vc2_op``
   * - M2 vgs - vth (mV)
     - +2.8
     - +1.4
     - +7.4
     - ``vc2_op``
   * - Buffer offset (mV)
     - -0.4
     - -2.0
     - +1.0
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

Figures from ``signoff sim signoff/lpf.toml vc2_op --corner C`` (``make op``),
schematic. The testbench runs lpf_bias from a 10 uA IBIAS with a pfet_01v8_lvt
4 x 1 um diode on IB1 and IB2 in place of each OTA's input, and loads VC2 with
the four composites of lpf_core. The replica current is read without the
composites' junction leakage from VCM (about 1.4 nA at ff_hot). The buffer
offset is VC2 minus the replica node, and the buffer current is what VDDIO
supplies beyond IREP and the replica branch (bias branch and tail).

.. list-table::
   :header-rows: 1

   * - Corner
     - VC2 (V)
     - IREP (nA)
     - Replica current (nA)
     - M2 vgs - vth (mV)
     - Buffer offset (mV)
     - Buffer current (uA)
     - Mirror VSD - vdsat (V)
     - Pair VDS (V)
   * - tt
     - 0.9871
     - 124.8
     - 249.3
     - +2.8
     - -0.4
     - 4.10
     - 0.66
     - 0.54
   * - ss_cold
     - 1.0316
     - 125.5
     - 250.4
     - +1.4
     - -2.0
     - 4.10
     - 0.44
     - 0.26
   * - ff_hot
     - 0.9332
     - 122.8
     - 245.6
     - +7.4
     - +1.0
     - 4.08
     - 0.89
     - 0.84

vth is the model's own threshold of a probe unit biased like M2 (source on VCM,
drain at VCM, body at 0). M2 sits between +1.4 and +7.4 mV above threshold, and
not 0 to 50 mV below it as the architecture aims. The lower currents that put
it below threshold cost linearity at ff_hot (15 nA gave -49 dB there with the
unbuffered replica). The pair VDS is that of the input device on the mirror
side, the smallest in the buffer. The models carry no gate leakage, and the
junction leakage on VC2 is below 1e-7 % of the replica current. At tt the
chain takes 22.6 uA from VDD (IBIAS and both OTA currents included) and
4.5 uA from VDDIO.

Before this chain, ``vc2_op`` drove IREP from an ideal 50 nA source and gave
VC2 = 0.9873, 1.0313 and 0.9344 V. The new chain stays within 1.2 mV of those
values at every corner. Note that the first cut's own lpf_bias gave 1.0195,
1.0348 and 0.9941 V in the same testbench, so the filter's figures of the
first cut were taken at those levels (see the open items).

Mismatch
--------

The vc2_mismatch testbench (``signoff sim signoff/lpf.toml vc2_mismatch
--corner tt --samples 30``) runs the same chain without the composites and
prints M2's overdrive, VC2 - VCM - vth. The threshold probe stands for the mean
of the composites' M2 units and must carry no mismatch of its own. The kit
divides its VT mismatch by sqrt(mult) and uses mult nowhere else, so the probe
is one unit with mult=10000 (0.035 mV of sigma). With mult=1 the same 30
samples give a sigma of 4.4 mV. The overdrive splits into the replica node's
share (replica node - VCM - vth) and the buffer offset.

.. list-table:: 30 samples at tt, schematic
   :header-rows: 1

   * - Figure
     - Mean
     - Sigma
     - First cut, mean
     - First cut, sigma
   * - M2 overdrive (mV)
     - +2.96
     - 1.32
     - +32.2
     - 10.8
   * - Replica share (mV)
     - +3.15
     - 1.21
     - +32.9
     - 10.7
   * - Buffer offset (mV)
     - -0.18
     - 0.66
     - -0.70
     - 1.06
   * - IREP (nA)
     - 124.7
     - 0.48
     - 92.4
     - 16.7

The first cut's columns come from the same testbench run on the first cut's
cells. Its IREP spread (18 % sigma) came from the 0.5 um2 devices of its
second mirror stage. Most of the remaining 1.2 mV of the replica share is the
VT spread of the ten replica units, which a larger count would cut further at
the cost of VDDIO current.

The start testbench watches VC2 in the whole filter
(``signoff sim signoff/lpf.toml start --corner C``, schematic). At ss_cold with
10 us ramps VC2 is within 5 mV of its final 1.0315 V at 22.5 us when VDDIO
ramps last (from 11 to 21 us) and at 12.3 us when the core supply ramps last,
and it settles by 20.1 us when VCM is released at 20 us. Every case of the row
settles within 9.5 us, the overload case being the slowest. At ff_hot VC2 is
within 5 mV of its final 0.9336 V at 21.2 us, 9.6 us and 20.5 us in the same
three cases, while the row itself still fails there because OTA1's outputs
end 22 mV above VCM.

With about 17 pF of gates on VC2 a 10 mV step of VCM reaches 90 % in about
1 us without overshoot at ss_cold and ff_hot. With only 2 pF it overshoots by
11 to 12 % (scratch step test, not kept in the project), because the larger
load devices bring the mirror pole down.

Before the buffer, 25 nA charged the gates at about 2.6 ms per volt.

Measured composite
------------------

Figures from ``signoff sim signoff/lpf.toml rmos --corner C``, schematic: one
lpf_rmos with lpf_vc2, 200 Ohm per side from the drive, summing nodes held at
0.45 V. The testbench searches VC1 for the corner's target R_eff (AC, 1 kHz),
then takes THD of the summing-node current over two periods at 0.8 Vpp
differential, tone at one tenth of f0. R_eff at the .param VC1 of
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
- The filter's THD moves with the VC2 level. The table compares the first
  cut's cells (VC2 at 1.0195, 1.0348 and 0.9941 V), the chain above and a
  variant of it with a 0.35 x 125 um replica resistor (M2 38 mV above
  threshold at every corner), each from ``signoff sim signoff/lpf.toml thd
  --corner C``, schematic. The variant gives back the first cut's THD at tt
  but needs VC1 = 1.70 V in the 400 kHz range at ss_cold, the end of the
  tuning range, so the level of the chain above is kept. A level that suits
  all three corners has to be chosen with the composite.

  .. list-table::
     :header-rows: 1

     * - Corner
       - Range
       - First cut (dB)
       - This chain (dB)
       - Variant (dB)
       - Tuned VC1, this chain (V)
     * - tt
       - 100 kHz
       - -68.2
       - -63.1
       - -69.0
       - 1.132
     * - tt
       - 400 kHz
       - -60.4
       - -56.7
       - -60.7
       - 1.161
     * - ss_cold
       - 100 kHz
       - -71.0
       - -70.3
       - -76.9
       - 1.297
     * - ss_cold
       - 400 kHz
       - -62.2
       - -62.1
       - -65.7 (VC1 at 1.70 V)
       - 1.398
     * - ff_hot
       - 100 kHz
       - -69.1
       - -59.5
       - -60.7
       - 1.019
     * - ff_hot
       - 400 kHz
       - -52.9
       - -59.1
       - -58.4
       - 1.043

- The passives-against-transistors crossings have not been run on this
  block.
