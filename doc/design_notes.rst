Design notes
============

Each entry is a failure met while the filter was built, with its cause and
the fix now in the design. Unless a section or an entry names another run, the
figures come from ``signoff sim signoff/lpf.toml BENCH --corner C`` of the
project's testbenches at tt, or at the corner named. Runs made before lpf_rmos
was drawn simulate its schematic, and later runs its extracted layout, with
every other cell as a schematic. Scratch decks outside the project are named
as such.

OTA
---

The figures in this section come from scratch decks outside the project, in
which res_high_po resistors stood in for the composites, before lpf_rmos
existed.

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

OTA bandwidth
-------------

The figures in this section come from ``stab``, ``func``, ``ota_offset`` and
``supply`` with the extracted lpf_rmos and schematic OTAs, and from scratch copies of the stab and ota_offset decks
with the OTA sizes changed, outside the project. We aimed for 40 MHz of loaded
GBW in both OTAs at every corner and reached 18.5 MHz (OTA1) and 27.8 MHz
(OTA2) at ss_cold, 26.2 and 39.2 MHz at tt, and 31.9 and 46.9 MHz at ff_hot,
against 9.2, 13.0 and 15.8 MHz (OTA1) before. The supply row and the 55 degree
margin rows set the limit, as the entries below explain.

- Before this work, ``make crossings`` gave a DM margin of 53.3 degrees at
  ss_cold_passives_low and 51.2 degrees at ff_hot_passives_high, against
  55 degrees, with 2.1 and 2.3 pF Miller capacitors. We did not trace that
  loss apart from the OTA work below. Fix: the sizes below, after which the
  same target gave 60.9 and 58.1 degrees, and both crossings became corners
  of ``signoff/lpf.toml``.
- Smaller Miller capacitors alone raised the GBW but not the loop's crossing.
  With 0.5 pF at tt the GBW read 47 MHz, the loop crossed at 13 MHz and the
  margin was 14 degrees. Cause: the first-stage sense capacitors (1.8 pF in
  OTA1) load x1 for DM signals, because cm1 is a DM ground, so the second pole
  fell as the Miller capacitor shrank. Fix: a 26 kOhm resistor in series with
  each sense capacitor. The first-stage CM loop, which crosses below a few MHz,
  still sees the capacitor, while x1 sees the resistor at the DM crossing. In a
  trial with 1.35 pF of Miller capacitance OTA1's margin at ff_hot rose from 52
  to 71 degrees.
- Smaller sense capacitors tied to x1 were tried first. At 0.2 to 0.65 pF the
  output CM loop showed peaking from the first-stage CM loop at ss_cold, and
  stab printed CM margins from -171 to 20 degrees. Some of these come from a
  crossing phase above zero, which stab takes one turn down, so they read
  worse than the loop is. Loads of half the area,
  which need less bypass, raised OTA1's input offset sigma from 0.60 to
  0.74 mV against the 0.75 mV limit. Both were dropped, and the loads kept their
  area.
- The 2.6 and 2.4 kOhm lead resistors put a pole near 10 MHz in each feedback
  factor, together with the summing node's capacitance (about 14 pF in OTA1
  by our estimate from the loop phase, of which the input pair is 2.7 pF).
  Fix: 740 Ohm in both integrators, near 1 / (2 pi GBW C) for the new GBW. The
  worst response error fell from 0.324 dB (ss_cold) to 0.107 dB (ff_hot) in
  ``signoff run signoff/lpf.toml``.
- The budget went to the drivers, whose gm against the filter load sets the
  second pole. Doubling them gave 4 to 7 degrees of margin at the same GBW.
  The supply current is 288 uA at tt against 216 uA before.
- Longer input pairs at the same area (L of 2.4 to 5 um) gained 1.8 to 4.9 dB of
  OTA1's A0 at ff_hot, but lost up to a third of the GBW and up to 10 degrees
  of margin. At L = 2.4 um the CM loop of OTA1 peaked by 11 dB near 300 kHz at
  ss_cold, and stab printed a CM margin of -5 degrees. The pair was kept at
  L = 2 um, so OTA1's A0 at ff_hot in the 400 kHz range is 57.9 dB against the
  60 dB aim. At ff_hot the pair has 0.21 V of vds and its gds is about three
  quarters of the first stage's conductance.
- Output loads of twice the width raised the CMFB loop gain at tt by about
  3 dB but dropped it to 28.8 dB at ff_hot. We did not trace the cause, and the
  loads keep their width. Instead the error amplifier's pair and loads are
  twice as long, for about 38 dB of gain at tt against 36 dB before (2.4 to
  2.9 dB more CMFB loop gain). Most of the rest of the rise comes from the
  drivers' current in the output loads. The worst CMFB loop gain is now
  47.5 dB (OTA2, ff_hot) against 37.9 dB.

Composite resistor
------------------

- A fit of the unit pair over +-0.4 V is set by orders that the pair never
  reaches in the composite, where it sees about +-0.13 V at 0.8 Vpp. It even
  gave a negative c1 below 0.9 V. Fix: the design figures use a +-0.15 V fit,
  and the +-0.4 V table is still printed.
- Equation (8) alone, solved for n1 = n2 = 4 (R2 = 116 kOhm, R1 = 493 kOhm),
  gave a THD of -34 dB, and -37 dB with M2 off. Cause: M1's fifth and higher
  orders, and the middle nodes' common-mode swing feeding back into the
  differential current, which equation (2) leaves out. Fix: the sizes were
  chosen by transistor-level THD from DC transfer curves. Good points have M2
  carrying most of the R2 branch (n2 of 16 to 24, VC2 near threshold). The
  search script that chose them is not part of the project.
- Designs that were linear at tt could not reach the ss_cold or ff_hot
  resistance inside VC1 = 0.9 to 1.7 V. Fix: every candidate was screened for
  its tuning span at all three corners before its THD was judged.
- With the M2 switch at the VCM end, the idle network's M2 channels followed
  the drive through the idle R2. Their gate charge pumped VC2 by 15 mV at twice
  the tone, and the THD was -28 dB at tt (-41.7 dB with a 50 pF bypass). Fix:
  the switch sits between the middle node and M2 (-63.9 dB).
- The active 400 kHz network's 80 M2 units still pump VC2 at twice the tone
  (-44.9 dB at ff_hot against -65.9 dB with an ideal VC2). A 100 pF bypass is
  beyond the MIM budget, and 16 replica units at 16 times the current gained
  only 4 dB.
- vc2_op first printed the replica current with the wrong sign, and ngspice's
  echo could not build figure names from a variable. Fix: the current's
  direction was corrected and each range has its own name.

Real-number model
-----------------

The figures in this section come from ``signoff sim signoff/lpf.toml model
--corner C`` (extracted lpf_rmos) and ``make sweeps``.

- The first model, with the composites as T networks of the pair fit and
  one-pole OTAs, read the 400 kHz range's -3 dB frequency 1.6 % low at tt and
  2.1 % low at ff_hot. Cause: it left out the middle node's capacitance
  (0.50 pF in the 400 kHz network at tt, a lag of 0.49 degrees per composite
  at f0) and the OTAs' input capacitance (2.7 and 2.1 pF), which both shape
  the loop at f0. Fix: the model bench measures both and the model carries
  them (0.79 % at tt, 1.51 % worst at ff_hot_passives_high).
- A0 read through a voltage injection at the OTA's output gave 69.5 dB for
  OTA1 in the 400 kHz range at tt, against 61.9 dB for output over input with
  the filter driven. Cause: at 1 Hz the loop gain holds the network's side of
  the injection still, so the injection reads the OTA without its load. Fix:
  A0 comes from the driven filter, as the stability testbench reads it.
- The input capacitance first entered the summing node's balance with the
  wrong sign, as a negative capacitance, and the 400 kHz range read 1.8 % low.
  A direct solution of the model's linear equations at f0 showed a 1.3 % gap
  to the model's own response, and only that element differed. Fix: the sign.
- Trapezoidal steps on the input capacitance left its mode with the lead
  resistor (about 2 ns) ringing at the step rate, and Newton did not converge.
  In a test with ideal OTAs (a GBW far above the step rate) the output common
  mode rang the same way and moved the DC gain by 1.9 %. Fix:
  backward Euler on the parasitic capacitances and an exact exponential step
  on the common mode.
- With c1 and c3 alone the model's THD at 0.8 Vpp lay 4.4 to 15.1 dB above the
  thd bench at tt, ss_cold and ff_hot (-55.7 against -64.0 dB at tt in the
  100 kHz range). Cause: one unit's even term, which the pair's difference
  cancels, drives the middle nodes' common mode back into the differential
  current. Fix: the fit also gives c2 of one unit, and the model carries it
  (0.2 to 6.3 dB, mostly above the transistors).

Stability bench
---------------

- Output over input of the loaded OTA gave a wrong GBW above 100 MHz, where the
  load current through the output impedance dominates. The loop's unity-gain
  crossing, used next, read 5.2 to 10.6 MHz at tt, because the feedback factor
  at the summing node is well below one. The unity crossing of the loaded gain
  was no better, since the feedforward through the Miller capacitor flattens
  the gain near unity (it dipped to 0.03 dB at 11 MHz and rose again). Fix: the
  GBW is the magnitude of the loaded gain at 1 MHz times 1 MHz, on its 20 dB a
  decade slope (13.0 and 17.0 MHz at tt for the OTAs of that time), and the
  loop's crossing is printed apart.
- The output CM loop was read from the sense node's response f to the OTA's
  own CMFB reference, as f / (1 - f), which holds only where the reference
  enters the loop as the sensed output does. In lpf_ota2 it does not. At
  ff_hot the formula read 75.0 degrees at 1.73 MHz where a break at XMC1's
  gate reads 48.8 degrees at 0.52 MHz, and at ss_cold_passives_low (100 kHz
  range, VC1 = 0.9 V) the break reads 41.0 degrees. Cause: RM1 and RM2 against
  the gate capacitance of the 48 x 6 um CMFB pair put a pole near the
  crossing. Fix: ``stab`` breaks the loop at the CMFB pair's gate, and
  lpf_ota2's pair is 24 x 3 um with MCT 2 um wide, which lowers the crossing.
  In ``signoff run`` pm_cmfb reads 70.8 degrees or more at the five corners
  and 73.4 degrees or more at ff_hot_low and ff_cold (52.1 and 53.0 degrees
  before), with the DM margin and headroom unchanged. Larger CM1 and CM2
  held the row at ss_cold, ss_cold_passives_low and ff_hot but cost up to
  2 degrees of DM margin.
- With a variant OTA at ss_cold, stab printed a CM margin of 443.2 degrees for
  a true 83.2, because cph unwraps from the first frequency point and can leave
  the crossing a whole turn high. Fix: a phase above 0 at the crossing is
  taken one turn down. The fixed testbench was run at tt with the current OTA
  (same figures as before); the variant that showed the fault was not rerun.
- ngspice keeps the first definition of a repeated subcircuit and ignores the
  later ones with a warning. The model testbench relies on this to place its
  probed integrators ahead of the product's definitions.

Benches
-------

- The three-tone window lost its first sample, so the f0/10 tone had less than
  one whole period and the f0 tone leaked. Fix: each record is cut at the last
  sample at or before the window's start.
- The VC1 search compared against 3.01 dB while the -3 dB measurement uses
  3.00 dB, a bias of 0.12 % in the tuning figure. Fix: both use 3.00 dB.
- With the search and the transient in one ngspice session, the search's
  final sweep and func's record had the same file name, and the transient
  overwrote the sweep (the -3 dB measurement then failed on a time column).
  Fix: the sweep is written to its own file.
- func at 32 points a period of the 4 f0 tone read the 4 f0 gain about
  0.06 dB low, which is the trapezoidal rule's frequency warping. Fix: the
  ideal response is taken at the warped frequency tan(pi f h) / (pi h). At tt
  the corrected error at 4 f0 was 0.077 dB with 32 points and 0.078 dB with
  64 points (``signoff sim signoff/lpf.toml func --corner tt``, schematic).
- Every DC point and every operating point after an ``alter`` of the whole
  core needed ngspice's dynamic gmin stepping, about 300 Newton iterations and
  3 s a point, so an 11-point hd2 sweep took 36 s. Raising itl2 to 300 made it
  slower (64 s). Cause: integrator 1 is lossless, so the DC loop runs through
  both OTAs and Newton from zero does not converge. lpf_vc2 alone also needed
  gmin stepping before its redesign. Fix: nodesets at 0.45 V on the
  integrators' summing and output nodes (23 iterations, and the sweep takes
  4.5 s). The tuned VC1 and THD at tt did not change.
- Decks written by signoff fail with a negative Pclm when run by hand in a
  folder without signoff's ``.spiceinit`` (``set ngbehavior=hsa``). Scratch
  runs copy that file first.
- In the fast and cold crossing (ff, 1.3 V, 0 C) the VC1 search of the
  100 kHz range stopped after its 8 secant steps at VC1 = 1.125 V, and tune
  printed an error of 4.80 %. Cause: the gain at f0 flattens at high VC1, and
  from the starting values of 1.2 and 1.3 V the secant steps crawl towards the
  root at 1.108 V. Fix: once two values bracket the root, the search takes
  Illinois steps (false position with the kept end's gain halved), and it may
  take 12 steps. The same crossing then tuned to 0.008 % in 8 steps
  (``make crossings``, extracted lpf_rmos).
- The extracted lpf_rmos has each of its 324 transistors as its own device,
  as the schematic does, so the filter held 1411 transistors and the matrix
  load took two thirds of every run (the 1 ms power-up case alone needed
  121 s for 10679 Newton iterations, 81 s of them in the matrix load).
  Fix: ``layout/lump.tcl`` merges parallel devices of one size on the same
  nodes into one instance with m and mult equal to their count, and drops the
  dummies. mult divides the kit's mismatch sigma by the square root of the
  count, as for the same count of separate units. The 1 ms power-up case
  then took 17 s for 11476 iterations. At tt, tune printed the same tuned VC1
  and -3 dB error to six digits and start the same settling time.

Bias chain and replica
----------------------

The figures in this section come from ``vc2_op`` and ``vc2_mismatch`` (30
samples at tt) and from ``thd`` and ``tune``, schematic.

- The first cut's lpf_bias sank 97, 54 and 152 nA from IREP at tt, ss_cold and
  ff_hot instead of 50 nA, so in the filter M2 sat 35, 5 and 68 mV above
  threshold rather than the 3, 1 and 9 mV that vc2_op printed. Cause: unequal
  small devices in weak inversion (0.5 x 2.5 um against 2 x 2 um, 5 x 1 um
  against 0.5 x 1 um) whose thresholds depend on their geometry, and a
  vc2_op that fed IREP from an ideal source. The same fault explains why the
  filter tuned to VC1 = 1.217 V at tt while the lone composite reached its
  225 kOhm at 1.112 V: the higher VC2 made M2 carry more of the R2 branch, r
  rose, and M1 had to conduct more. Fix: every device of lpf_bias is the same
  6 x 10 um unit, a series stack of 19 units sets the IREP ratio, and vc2_op
  runs from IBIAS. IREP is now 123 to 126 nA at the three corners.
- The sigma of M2's overdrive was 10.8 mV over 30 samples (the replica chain
  of small devices, fault D3 of the review). Fix: 60 um2 units in the chain,
  ten M2 units in parallel as the replica, and a larger buffer pair and load
  (1.32 mV, buffer offset included).
- vc2_op read the replica current about 6 % low at ff_hot, because i(vcm)
  included the composites' junction leakage. Fix: the loads' VCM has its own
  meter.
- A stack of 10 units left VC2 2.0 to 3.4 mV low and a stack of 9 left it 1.8
  to 2.6 mV high. Fix: 19 units with a 1:2 mirror into ten replica units.
- With the replica at its intended level, the filter's THD at tt fell from
  -68.2 to -63.1 dB (100 kHz) and from -60.4 to -56.7 dB (400 kHz), and at
  ff_hot in the 100 kHz range from -69.1 to -59.5 dB, because the first cut's
  THD figures had been taken at the higher VC2. A replica about 38 mV above
  threshold restored tt, but needed VC1 = 1.70 V in the 400 kHz range at
  ss_cold, so it was not used. Every THD row is still met.

VC2 buffer
----------

- VC2 was a 25 nA node loaded by about 65 pF of M2 gates, so it needed
  milliseconds to start, and the 400 kHz network pumped it at twice the tone
  (-44.9 dB at ff_hot). Fix: a unity-gain buffer (NMOS pair, 4 uA from VDDIO)
  drives VC2 from the replica node. VC2 now settles within 27 us of a 10 us
  ramp, and the 400 kHz composite reaches -55.4 dB at ff_hot.
- A pfet_01v8 mirror load left the buffer's pair in triode at ss_cold (8.8 mV
  offset). Fix: pfet_01v8_lvt load.
- A short pair and load gave a systematic offset of +4.7 mV at ff_hot from the
  unequal drain voltages. Fix: pair 8 x 4 um and load 4 x 8 um (within 1.7 mV).
- Twice the tail current bought only 1.6 dB of 400 kHz THD, because the
  buffer's output impedance at 80 kHz is set by the pair's gm. The current was
  left at 4 uA.
- With an ideal VC2, the 100 kHz composite at tt swings by about 8 dB of THD
  between VC2 = 0.965 V and 0.978 V, so the replica level matters more than its
  impedance there.

Filter response
---------------

- The 400 kHz range missed the function rows at tt (0.80 dB, three tones). With
  ideal amplifiers in place of the OTAs the error at 4 f0 was still 0.31 dB.
  Cause: the composite's middle node carried the gates of 104 transistor units
  of 1 x 10 um (about 1 pF), so each composite lagged by about 5.5 degrees at
  4 f0. Fix: a 0.5 x 5 um unit of the same W/L (0.36 dB at tt).
- The 400 kHz range's gain at f0/10 was 0.33 dB low. Cause: the finite DC gain
  of OTA2 under its 56 kOhm load, not the 7 mV common-mode error at the OTA
  outputs (ideal amplifiers with that error gave 0.07 dB).
- A variant of the OTA with four times the first-stage load area met the
  offset rows (3.9 mV sigma with ideal composites) but needed 1.46 pF of Miller
  capacitance for OTA2's margin. Its lower GBW left the 400 kHz gain at 4 f0
  0.94 dB low, and phase-lead resistors of up to 8 kOhm recovered only 0.5 dB.
  Fix: the first-cut OTA was kept. Its offset stays on the pending list.
- A larger lead resistor costs OTA2's DM margin (49.7 to 45 degrees) while
  the gain at 4 f0 moves little, so both lead resistors stay near
  1 / (2 pi GBW C).
- The offset rows miss by a factor of 3.5 (21.1 mV sigma at tt). Cause: each
  composite's M2 branch returns current to VCM, so the composite is a T
  network rather than a two-terminal resistor. At DC a differential voltage on
  integrator 2's summing node drives current through R12's M2 branches, and
  one sample showed 2.8 mV across R12. The OTA offsets then reach the output
  with a gain near ten, not the 3.2 of the offset budget. Fix: the loop is
  damped at integrator 2, as the next section describes.
- At ff_hot OTA1's outputs settle 21 mV above VCM, because the CMFB loop gain
  is only about 23 dB. The start testbench treats an output more than 20 mV
  from VCM as a failed start, so the startup row was unmet there. Fix: gain
  in the CMFB error amplifier, as the next section describes.

Loop damped at integrator 2
---------------------------

The first cut damped the loop at integrator 1. We moved Rq around integrator 2
(C1 = 10 pF and C2 = 5 pF per side), split the OTA into lpf_ota1 and lpf_ota2,
and sized them again. Unless an entry names another run, the figures come from
``signoff run signoff/lpf.toml`` with the extracted lpf_rmos and schematic
OTAs.

- The first cut lost 0.96 dB at f0/10 in the 400 kHz range at ff_hot, while
  48 dB of loaded OTA gain would explain about 0.1 dB. We ran today's stab and
  func testbenches at ff_hot on the first-cut OTAs with only the loop changed
  (the project as it stood when Rq moved, schematic lpf_rmos). OTA1's DC gain
  under its own load was 32.3 to 33.5 dB in the 400 kHz range and 40.4 to
  41.1 dB in the 100 kHz range, OTA2's 29.3 to 30.8 dB and 38.7 to 39.7 dB.
  The CMFB loop gains were 2.9 to 10.5 dB, and the OTA outputs sat 14 to 22 mV
  above VCM. The gain at f0/10 was -1.84 dB (400 kHz) and -0.71 dB
  (100 kHz). Cause: the loaded gain was about 15 dB below the figure that the
  budget assumed. The first stage's output conductance is the pair's gds at
  L = 0.5 um with the 1 MOhm sense, and the fix below changed both, so the
  share of each was not measured. With the first cut's damping, r / A2 with A2 near 30 dB and the
  0.36 % source error give 0.79 dB of the 0.96 dB. Fix: lpf_ota1's pair at
  L = 2 um and lpf_ota2's at 1.5 um, first-stage loads at L = 6 and 4 um in
  strong inversion, and a 3 MOhm sense in lpf_ota1. OTA1's loaded gain is now
  57.9 to 63.8 dB at ff_hot, and the gain at f0/10 in the 400 kHz range is
  -0.107 dB there. Of this, 2 r / A1 gives 0.064 dB and the source 0.031 dB.
- With integrator 1 lossless, the output offset comes from OTA1 alone.
  ``signoff sim signoff/lpf.toml ota_offset --corner tt --samples 30`` gives an
  input offset sigma of 0.586 mV for lpf_ota1 (0.568 mV for lpf_ota2), with
  its pair at 600 x 2 um per device. The filter's output offset sigma is
  2.67 mV in both ranges (offset, 30 samples at tt), against 21.1 mV with the
  first cut. That is below the 2 r s1 of 3.4 mV for r = 2.9 (r at the tuned
  VC1 was not measured). We kept r, since the offset meets the 4.5 mV design
  target with margin, and fewer M2 units were not tried.
- The first cut's CMFB amplifier was a diode-loaded pair mirrored into the
  output loads, with 3 to 10 dB of loop gain at ff_hot. Fix: a mirror-loaded
  pair drives the loads' gates, with CF1, CF2 and RF for its poles. The CMFB
  loop gain is now 47.5 dB or more at every corner and crossing, and the
  outputs sit within 4.1 mV of VCM. The startup row is met at ff_hot (every
  case ends within 20 mV of VCM, 22.4 us worst at ss_cold).
- The filter tunes to VC1 = 1.128 V (100 kHz) and 1.138 V (400 kHz) at tt,
  and the lone composite reaches its 225 kOhm and 56.3 kOhm at 1.123 V
  (``rmos`` at tt). The first cut's gap of 0.1 V came from lpf_bias (see Bias
  chain and replica). What remains is the loop's own shift of f0. Across the
  locked corners and the crossings the tuned VC1 lies between 1.011 V (ff_hot,
  100 kHz range) and 1.325 V (ss_cold, 400 kHz range), so at least 111 mV of
  the 0.9 to 1.7 V range is left at either end, and no tuning range is lost.

Run time
--------

Before lpf_ctrl went into the filter, the whole ``signoff run
signoff/lpf.toml`` on 8 cores took 3 min 35 s of wall time and 20.6 CPU
minutes, and ``start`` took 45 s and ``func`` 29 s at tt. With lpf_ctrl, the
whole run of ``.ci/run`` on a clean clone took 16 min 50 s for the rows and
6 min 13 s for the three planted faults, 23 min 2 s in all against the
20 minutes that the run may take, and ``.ci/run`` took 25 min 20 s. A second
clean run took 12 min 23 s and 5 min 34 s (17 min 57 s), and ``.ci/run``
19 min 52 s. The
benches' times in that run, read from their run folders with eight benches
sharing the cores, were:

.. list-table::
   :header-rows: 1

   * - Testbench
     - Time a corner
   * - start (seven cases)
     - 7 min 28 s to 14 min 31 s (10 min 28 s at tt)
   * - func
     - 1 min 54 s to 2 min 26 s
   * - supply
     - 2 min 0 s
   * - flow
     - 1 min 53 s
   * - logic
     - 53 s
   * - stab
     - 20 to 46 s
   * - model
     - 21 to 33 s
   * - thd
     - 13 to 16 s

- The routed lpf_ctrl had 1496 transistors against about 400 in the rest of
  the filter, and each Newton iteration cost about 7 ms with it and 0.8 ms
  without it. A 20 us stretch of the 100 kHz ``func`` transient took
  33 s with it and 1 s with kit inverters in its place. The first ``func``
  with lpf_ctrl took 4 min 9 s at tt and ``start`` would have taken longer.
  We made three changes:

  - KLU in the transients of ``func`` and ``start``, which took a 12 us
    stretch from 27.9 s to 16.5 s.
  - CLK at 20 MHz instead of 1 MHz for the eight edges that latch the range,
    so the tones settle 8 us earlier.
  - 16 points a period of the 4 f0 tone in ``func`` instead of 32. The
    trapezoidal warping is corrected in the ideal response, and the 4 f0
    gains at tt moved by 0.015 dB.

  ``func`` then took 86 s at tt. A fourth try, Gear integration in ``start``,
  made the first case slower (69 s against 48 s) and was dropped. ``start``
  still took 7 min 5 s at tt: its slowest case, the 1 ms ramps with the core
  supply first, took 2 min 32 s alone.
- Where the time goes, read from ngspice's ``rusage`` on single cases of the
  ``start`` decks at tt (same transistors), some cut short or with parts
  swapped out as named:

  - The 10 us core-first case made 4520 Newton iterations over 666 time
    points, about 3300 of them while VDDIO passed 0.35 to 0.8 V, where the
    logic resolves at up to 40 iterations a time point. lpf_ctrl alone
    through the same ramp made 4853, nine flops of either kind alone with
    their reset held made 227, and swapping the tie cell or the two buf_16
    drivers moved the count by under 10 %, so no single cell causes it.
  - The 1 ms core-first case made 11,454 iterations in its first
    millisecond, with VDDIO still at 0. At 0.6 to 1.0 V of VDD the starved
    OTAs swing their outputs' common mode between 0.03 and 0.75 V. In a
    scratch deck of lpf_core with SEL_LO held at 1.8 V by a source, so that
    a network is selected throughout, they still stuck high near 0.7 V over
    that stretch.
    lpf_core with kit inverters makes 13,745 iterations in the whole case in
    11 s; each iteration costs about 0.8 ms without lpf_ctrl and 7 ms with
    it.
  - ngspice's ``bypass``, ``gmin``, ``rshunt``, ``trtol``, ``itl4`` and
    ``chgtol`` options left the iteration count within 10 % or raised it.

- A fifth try made lpf_ctrl smaller. Yosys's area mapping had chosen gates of
  drive 2 to 8 (nand2_8, nor2_8, nand4_4 and others) and CTS clkbuf_8. The
  flow now keeps logic gates of drive 2 and up out (buffers and clock
  buffers keep every size, for the switch gates), and CTS uses clkbuf_2: 1189
  transistors in place of 1496, with 34.97 ns of setup slack, 0.158 ns of hold
  slack and no route violation (``signoff sim signoff/lpf.toml flow``).
  ``start`` then took 5 min 37 s at tt (with ``func`` beside it for its first
  70 s), ``func`` 70 s and ``supply`` 44 s, each run alone at tt with
  ``signoff sim`` (transistors: extracted lpf_rmos, schematic OTAs, replica
  and bias, routed lpf_ctrl). The start figure at tt moved from 15.81 to
  15.89 us, and the supply current stayed at 288.2 uA.
- The planted lead-resistor fault of integrator 1 ran ``func`` at all five
  corners after the rows (5 min 33 s). It is now held to ``function_tt``,
  the same figure and limit at the typical corner alone.
- After these two changes a clean ``.ci/run`` with an empty HOME took
  11 min 1 s. Its ``signoff run signoff/lpf.toml`` took 9 min 31 s on
  8 cores (8 min 21 s of rows and 70 s of planted faults) and 40 CPU minutes
  of benches, within the 20 minutes that the run may take. The benches'
  times in that run, read from their run folders in the same way, were:

  .. list-table::
     :header-rows: 1

     * - Testbench
       - Time a corner
     * - start (seven cases)
       - 3 min 9 s to 7 min 10 s (4 min 39 s at tt)
     * - func
       - 61 to 72 s
     * - flow
       - 69 s
     * - supply
       - 47 s
     * - logic
       - 36 s
     * - stab
       - 12 to 28 s
     * - model
       - 13 to 20 s
     * - thd
       - 4 to 9 s

  A second clean ``.ci/run`` of the same design, after only a rewrite of the
  flow's list of kept-out gates that routes the same netlist, took
  17 min 17 s, and its ``signoff run signoff/lpf.toml`` 15 min 14 s
  (12 min 56 s of rows and 2 min 18 s of planted faults) with 59 CPU minutes
  of benches. ``start`` took 4 min 35 s to 11 min 18 s a corner there
  (6 min 45 s at tt), ``func`` 80 to 98 s, ``flow`` 102 s, ``supply`` 64 s
  and ``logic`` 52 s: the same work ran about 1.5 times slower on the
  shared machine.

- ``start`` still misses the 2 minutes of one bench at one corner, by a factor
  of 2.8 at tt alone, and stays in ``signoff/pending``. Meeting it would take
  the flops of lpf_ctrl out of the power-up cases, or a core whose OTAs stay
  quiet at 0.6 to 1.0 V of VDD.
- Once spice/lpf.spice included the routed lpf_ctrl, the ``model`` bench
  failed without it, because every testbench's fixture included that file,
  even for lpf_core. Fix: the fixture includes the file of the top that it
  simulates.
- ``offset`` needs an operating point in the 400 kHz range, which lpf_ctrl's
  flops can't hold, so it runs lpf_core with kit inverters on SEL_LO and
  SEL_HI, as the VC1 searches do. ``supply`` took the idle current of the
  whole lpf, with lpf_ctrl latched and CLK stopped, until it ran CLK at
  20 MHz (section Clock gate and supply at 20 MHz).

Layout
------

The figures in this section come from ``signoff run signoff/lpf_rmos.toml``
on the extracted layout.

- The first DRC run gave 522 errors, all LU.2 (n diffusion more than 15 um
  from a tap), because the guard ring was the only tap. Fix: a tap strip under
  every row.
- With each P riser beside its N riser, the 400 kHz middle nodes coupled by
  24 fF and the M2 branch nodes by 50 fF, both counting twice for a
  differential signal, and the 400 kHz network's phase at 400 kHz rose from
  0.75 to 1.12 degrees at tt. Fix: P risers on the left and N risers on the
  right, with the N strings drawn as the mirror image of the P strings
  (0.53 degrees).
- When the Magic script failed, the last GDS stayed in place, LVS passed on
  it, and the planted layout fault was missed. Fix: the make rule deletes the
  GDS before Magic runs.
- signoff refused the scaling deck because it never uses {vdd}, and asked for
  a reason in the row, which was locked without one. The locked row now gives
  the reason (lpf_rmos has no core supply), and signoff runs it.

Control logic
-------------

The figures in this section come from the ``logic`` bench (Icarus, RTL).

- With SEL decoded from the second flop of a plain two-flop synchroniser, a
  RANGE pulse shorter than a clock period that spans a clock edge is sampled
  once and moves the switches for one clock. READY fell with it, so READY
  stayed consistent, but the network changed for no range change. The bench
  counted four such failures at each clock rate. Fix: a third flop and a
  select flop, so a level is selected only once two synchronised samples
  agree. SEL and READY now move on the fourth clock edge after RANGE changes.

Noise estimate
--------------

- In ``noise``, the ratio r = R_T / R_S came out as exactly 2 at 100 kHz,
  because ngspice printed both resistances as whole numbers and Tcl divided
  them as integers. Fix: the division is made in floating point.

Inner loops
-----------

The figures in this section come from ``signoff sim signoff/lpf.toml loops``
at the five corners of ``signoff/lpf.toml``, with the extracted lpf_rmos and
schematic OTAs, replica and bias.

- OTA1's first-stage CM loop has 39.7 degrees of margin at ss_cold and
  36.0 degrees at ss_cold_passives_low against 55, both in the 100 kHz range
  at VC1 = 0.9 V, with the unity crossing at 1.41 and 1.45 MHz. Its return
  ratio starts at 44 dB and falls at about 20 dB a decade above 10 kHz while
  its phase rises by about 200 degrees up to 500 kHz, so the core with the
  load gates held has a pair of right-half-plane poles. At ss_cold |T| is only
  3.1 dB where the phase passes 180 degrees, and the curve comes within 0.42
  of -1 (0.33 at ss_cold_passives_low). OTA2 reads 63.4 degrees there, and both
  OTAs read 71.9 degrees or more at tt, ff_hot and ff_hot_passives_high, and
  OTA1 reads 68.0 degrees at ss_cold with the temperature at 70 C. In scratch
  copies of the loops deck at ss_cold (100 kHz range, VC1 = 0.9 V), a 1 F
  capacitor from each of OTA1's outputs to ground removed the phase rise
  (44 dB, crossing at 4.8 MHz, 69 degrees), while one from the tail to VDD or
  from n3 to ground did not. So the right-half-plane pair comes with the
  output stage, as seen from x with the load gates held. The cause was
  traced later to the input pair's common-mode path, and lpf_ota1's longer
  tail mirror fixed it (section OTA headroom and current).
- The same right-half-plane poles bring the return ratio to its unity
  crossing a whole turn above its phase at the lowest frequency, so the first
  reading at tt was 431.9 degrees for a true 71.9. Fix: ``loop_margin`` takes
  each margin within one turn.
- A count of the curve's turns about -1 was tried as a check on each loop. At
  ff_hot the return ratio peaks at 55 dB near 280 kHz and its phase moved
  118 degrees between two points, at 20 and at 50 points a decade, so the
  count could not be read. Fix: the bench reads the margin at each unity
  crossing, where the phase must move less than 30 degrees between points,
  and prints the curve's closest approach to -1, which needs no phase.
- At ss_cold, ngspice's note on gmin stepping (stderr) split the printed VCM
  pin current of the next condition in the log, and the bench failed. Fix:
  each current is printed to a file of its own.
- A 20 mV step on VCM (``signoff sim signoff/lpf.toml vcm_step``, VC1 =
  1.1 V, inputs stepped with VCM) shows the same loop in the time domain. At
  ss_cold in the 100 kHz range the common mode of integrator 1's outputs
  rings at about 600 kHz, overshoots its 20.2 mV move by 37.6 % and settles
  to 0.2 mV in 16.2 us (59.4 % and 12.3 us at ss_cold_passives_low), against
  no overshoot and 5.4 us at tt. It decays, so the closed loop is stable.
  After lpf_ota1's tail mirror was lengthened (section OTA headroom and
  current), ``make vcm`` read 15.9 % and 5.7 us at ss_cold and 27.6 % and
  6.3 us at ss_cold_passives_low.

VCM pin
-------

The figures in this section come from ``loops`` and ``vcm_step`` at the five
corners and from ``vc2_op``, with the extracted lpf_rmos.

- The VCM pin of lpf_core carries -267 to +260 nA (into the pin) against the
  25 nA that the README and the datasheet give. Cause: the replica's ten
  units send 246 to 250 nA out of lpf_vc2 into VCM at every corner
  (``vc2_op``), and the composites' M2 branches draw current from VCM because
  the OTAs' outputs sit 3 to 4 mV below it at ss_cold. In a scratch copy of
  the vcm_step deck at ss_cold with a meter on each block's VCM pin, the four
  composites drew 111 nA in the 100 kHz range and 433 nA in the 400 kHz
  range, so the pin carried -140 and +183 nA. The current is well under the
  1 uA that the pin table allows, and it hardly moves with VC1.

OTA headroom and current
------------------------

The figures in this section come from ``ota_op``, ``stab``, ``func``,
``supply`` and ``offset`` (30 samples at tt) with the extracted lpf_rmos and
schematic OTAs, replica and bias. The first-stage CM loop margins come from a
scratch deck outside the project: the ``ota_op`` deck of lpf_core with ML1 and
ML2's gates moved from cm1 to a node of their own, and a Middlebrook voltage and
current injection between the two (AC, 1 kHz to 1 GHz, both ranges).

``ota_op`` now runs lpf_core with the ADC load and prints vds - vdsat of MT,
MCT, the lpf_bias outputs (IB1, IB2 and the top unit of the IREP stack) and
the replica, bias, buffer-tail and buffer-load mirrors of lpf_vc2, in both
ranges, with their least as ``headroom_mv``. The row ``tail_headroom`` holds
it to 20 mV.

- At ss_cold MCT had 18 mV of headroom in lpf_ota1 and -6 mV in lpf_ota2.
  Cause: the CMFB pair (12 x 6 um) needed 0.57 V of vsg at VCM = 0.45 V and
  1.1 V. Fix: a pair four times as wide (48 x 6 um), which gives 80 and 48 mV.
  The least headroom is now 37.7 mV (lpf_ota2's MT at ss_cold).
- The wider pair lowers ctail by about 40 mV, so at ff_hot its vds shrinks,
  and with lpf_ota2's drivers trimmed (below) that OTA's CMFB loop gain fell
  from 47.5 to 39.4 dB. Fix: lpf_ota2's output loads are 9 um wide instead of
  11 um, so their vsg rises and pcm falls (48.7 dB at ff_hot). Its CMFB margin
  is 67.3 degrees at ss_cold_passives_low, against 76.9 degrees before.
- The supply current was 288.2 uA at tt with CLK stopped. Of this, 12.5 uA ran
  in the OTAs' MB diodes. Fix: one 2.5 uA lpf_bias unit feeds each diode, and
  the diodes mirror 8:1 (lpf_ota1) and 12:1 (lpf_ota2) into tails of the
  same current, which saves 7.5 uA. lpf_ota2's drivers are 10 fingers instead
  of 11, which saves another 9 uA there and cost 1.2 degrees of its DM margin
  at ss_cold_passives_low (59.7 degrees). Nulling resistors of 8 kOhm
  instead of 7 kOhm gave 61.3 degrees there but 59.0 degrees at
  ff_hot_passives_high. Fix: 7.5 kOhm, which gives 60.5 and 60.6 degrees. The
  supply current is now 271.3 uA (100 kHz range) and 271.4 uA (400 kHz range)
  at tt, and the least DM margin of either OTA is 60.5 degrees, against
  58.1 degrees before.
- lpf_ota1's first-stage CM loop had 47.9 degrees of margin at ss_cold in the
  100 kHz range (62.1 degrees in the 400 kHz range, 76 to 80 degrees at
  ff_hot). Its return ratio holds 44 dB at DC, and its phase rises past
  180 degrees near 630 kHz while the gain falls. Cause: we read the rise of
  about 270 degrees as a pair of right-half-plane poles of the opened loop
  (the output CMFB loop with x1's common mode left free), so the margin grows
  with the crossing frequency, which the sense capacitors set. A series
  resistor of 50 kOhm instead of 25 kOhm gave 36 degrees, and smaller
  output-CMFB capacitors (16 x 16 um) 44 degrees. Fix: sense capacitors of
  40 x 40 um behind 9 kOhm, which give 60.7 degrees at ss_cold, 59.0 degrees at
  ss_cold_passives_low and 82 degrees or more at tt and ff_hot. lpf_ota2
  reads 73.3 degrees or more.
- The larger sense capacitors load x1 at 1 MHz, where ``stab`` reads the GBW,
  and lpf_ota1's GBW fell from 18.5 to 17.5 MHz at ss_cold and from 31.9 to
  30.4 MHz at ff_hot, while its DM margin rose by 5 to 9 degrees. Fix: Miller
  capacitors of 21 x 21 um instead of 22 x 22 um. lpf_ota1 now reads 19.5,
  27.7 and 33.7 MHz at ss_cold, tt and ff_hot.
- ngspice can't address the operating point of an instance of an xschem array
  (MA[0] and the like). Fix: lpf_bias writes each unit as its own instance
  (MR0 to MR3, MA0, MB0), and ``ota_op`` reads lpf_vc2's arrayed mirrors
  through one unit of each at the same terminal voltages, as ``vc2_op`` does.

Clock gate and supply at 20 MHz
-------------------------------

Unless an entry names a scratch deck, the figures in this section come from
``signoff sim signoff/lpf.toml BENCH --corner tt`` (``flow``, ``logic``,
``supply``, ``func`` and ``start``), with the extracted lpf_rmos, schematic
OTAs, replica and bias, and the routed lpf_ctrl. The scratch decks ran
lpf_ctrl alone on VDDIO, or copies of the ``supply`` deck, with lpf_ctrl's
flops preset near the end of a count as ``supply`` presets them, outside the
project.

- ``supply`` stopped CLK after eight edges, in the middle of lpf_ctrl's count,
  so it never saw the current of the count at 20 MHz, and lpf_ctrl clocked all
  of its flops on every edge whether READY was high or not. Fix: a clock gate
  holds the select flop, the count and READY while READY is high and no range
  change is due, and ``supply`` now runs CLK at 20 MHz through two windows.
  lpf_ctrl draws 6.62 uA from VDDIO while it counts and 1.05 uA with READY
  high, and the whole filter 294.86 uA and 289.28 uA (100 kHz range).
- The first gate was written as a latch and an AND. Yosys mapped it to
  dlxtn_1 and nand2_1, and CTS treated the NAND's output as a clock root. It
  cloned an inverter for each of the 13 gated flops and put three delay buffers,
  a tree and a dummy load on the free-running clock: 1270 transistors with 13
  clkbuf_2 (``make ctrl``). Fix: the gate is the flow's OPENROAD_CLKGATE, which
  maps to dlclkp_1, and CTS builds a tree on the gated clock alone with no
  dummy loads or latency buffers. The routed lpf_ctrl has 1190 transistors
  (1189 before the gate), 34.82 ns of setup slack, 0.137 ns of hold slack and
  no route violation.
- With KLU, the new ``supply`` deck made 31 Newton iterations a time point
  and needed 127 s for its first 150 ns (scratch copy of the deck). Without
  KLU a copy made 3 a point, and with lpf_ctrl beside lpf_core but not wired
  to it KLU made 4.5. Either SEL line alone, joined to the switches' gates, was
  enough. We did not trace the cause further. Fix: ``supply`` uses the default
  solver. ``func`` and ``start`` still use KLU.
- In the scratch decks of lpf_ctrl alone a 0.25 ns or 0.5 ns step kept READY
  low, and at 0.25 ns the trace showed a count flop taking its own new D on
  the edge that launched it. Steps of 0.05, 1, 2 and 5 ns counted right. In ``supply`` with a 2 ns step READY fell on the falling
  edge of the last gated clock pulse in the 400 kHz range. Cause, as we read
  it: the kit's cell netlists give no diffusion areas, so a flop's inner nodes
  carry almost no capacitance and a step longer than a gate delay lets a latch
  race. Fix: a 1 ns step, and checks that leave ``supply.itot_ua`` unprinted
  unless READY rises on the fifth edge, stays low through the first window and
  high through the second. Over eight periods a window, lpf_ctrl alone drew
  6.84 uA counting and 1.18 uA with READY high at a 0.05 ns step, against
  6.61 uA and 1.04 uA at 1 ns, so the 1 ns figures may read up to 0.23 uA low.
- ``supply`` took 1 min 38 s at tt with windows of four periods and
  2 x 600 ns of transient. With windows of two periods and 2 x 370 ns it
  takes 55 s alone and prints the same figures within 0.02 uA. ``func`` took
  2 min 2 s and ``start`` 7 min 59 s at tt with the gated lpf_ctrl, each with
  another bench running beside it on the shared machine. ``func`` printed
  0.082 dB and ``start`` 15.97 us. Copies of their decks, run by hand in
  pairs with the former routed lpf_ctrl (1189 transistors) and with the gated
  one, took 193 s and 182 s for start's 1 ms core-first case, 67 s and 56 s
  for its 10 us core-first case, and 39.3 s and 41.7 s for func's 100 kHz
  transient, so the gate costs the testbenches no run time to speak of.

- lpf_ota1's first-stage CM loop read 54.0 degrees at ss_cold and
  51.7 degrees at ss_cold_passives_low in ``loops`` (100 kHz range,
  VC1 = 0.9 V), and came within 0.53 of -1 near 700 kHz. Cause: the
  integrator capacitors carry the output common mode onto the summing nodes,
  and the pair turns it into a common-mode current at x through the tail
  mirror's output resistance. With the load gates held, x and the outputs
  then form a positive loop, which gives the opened loop its right-half-plane
  pair. In a scratch copy of the loops deck at ss_cold, a 1 F capacitor from
  each of OTA1's summing nodes to ground removed the phase rise (103 degrees
  at 3.8 MHz), and one from the tail to VDD made it far worse. Fix: MB, MT and
  MCT at L = 2 um with the same W/L, and MT at 63 fingers against MB's 8, so
  the supply current holds at 271.5 uA. pm_cm1 is now 59.8 degrees at ss_cold
  and 57.8 degrees at ss_cold_passives_low (closest approach 0.85), and
  82.8 degrees or more at the other corners. The tail current is now flatter
  over the corners (16.6, 19.5 and 21.0 uA at ss_cold, tt and ff_hot), so
  lpf_ota1's GBW rose to 22.1 MHz at ss_cold and fell to 31.3 MHz at ff_hot,
  and its A0 at ff_hot (400 kHz range) fell from 57.9 to 57.6 dB. Loads of
  30 x 5 um gave 61.8 degrees but raised the drivers' current by 6 uA. The
  least headroom is now 35.7 mV (lpf_ota1's MT at ss_cold).
