Real-number model
=================

``model/lpf_model.sv`` holds the filter as its equations in SystemVerilog
reals. Icarus (``iverilog -g2012``) runs it at a fixed time step. It keeps the
two-integrator loop of the circuit, with Rin and Rfb on integrator 1 and R12
and Rq on integrator 2, and each of the four composites is its T network on
each side, so the model carries r = 1 + R2 G_M2 and the OTAs' noise gain. Every
value comes from block runs at one corner. The defaults are those of the model
bench at tt, so a testbench can compile the model with no block run.

Equations
---------

Each half of a composite, in the network that its switches connect, is:

- R2 (R2_UNITS res_high_po units) from the drive node to the middle node,
- R1 (R1_UNITS units) in parallel with N1 M1 units from the middle node to the
  summing node,
- N2 M2 units from the middle node to VCM,
- the middle node's capacitance C_MID to ground.

One MOS unit with u across it carries (c1 v + c3 v^3) / 2 + c2 u^2 with
v = 2u. c1 and c3 are the unit pair's fit, i = c1 v + c3 v^3 for the
difference current of a pair at +-v/2, at the unit's gate voltage (VC1 for M1,
VC2 for M2). c2 is the even term of one unit alone. The pair cancels it, but
the middle nodes' common mode carries it into the differential current (see
Sweeps). c1 is interpolated in its logarithm and c3 and c2 as their ratios to
c1, each by a cubic through the four nearest rows of the fit table, so a VC1
between rows gives smooth coefficients. Past the fitted span (+-0.15 V across
a pair) the law goes on along its tangent.

SEL_LO connects the 100 kHz network and SEL_HI the 400 kHz network. With both
high the networks are in parallel, and with none the composites are open. An
idle network's middle node follows its drive node, as its R2 carries no
current.

Integrator 1 has C1 = C1_UNITS MIM units per side and integrator 2 has
C2 = C2_UNITS, each in series with its lead resistor. Each summing node also
carries its OTA's input capacitance. Each OTA inverts from its A input to its
A output with A0 and one pole at GBW / A0 on the differential part, and leads
its output common mode to VCM with a time constant of 1 / (2 pi GBW). The
outputs are not limited by a supply. The OTA coefficients come from the
400 kHz figures whenever SEL_HI is high, and from the 100 kHz figures
otherwise.

The range switches are left out. At tt the cell's R_eff reads 222.3 kOhm in
the 100 kHz range, and the model's conductances at the same VC1 give
221.7 kOhm.

While POWERED is low, the model holds a dead start: every P-side output at
START_P (1.2 V), every N-side output at START_N (0 V), the summing nodes at VCM
and the capacitors charged between them. It integrates from there once
POWERED rises. A model powered from time zero also starts from the dead start.

Integration
-----------

- The OTA poles and the integrating capacitors take trapezoidal steps, so the
  model's response at f is that of the equations at tan(pi f h) / (pi h),
  0.03 % above f at 100 points a period.
- The middle-node and input capacitances take backward-Euler steps. Their
  time constants (2 to 6 ns) lie far below the step, where trapezoidal steps
  leave them ringing at the step rate.
- The output common mode takes an exact exponential step for the same reason.
- Each step solves the four summing nodes and the eight middle nodes by
  Newton from a linear extrapolation of the last two steps. Each middle node
  is eliminated within its composite half, so the linear solve is 4 by 4. The
  step ends when the largest Newton step is below TOLERANCE (10 nV), and the
  run stops with a fatal error when it takes more than ITERATIONS. Most steps
  take two iterations, about 2 ms of CPU time in Icarus 13.

Interface
---------

.. list-table::
   :header-rows: 1

   * - Port
     - Type
     - Function
   * - inp, inn
     - input real
     - Input, V, common mode at vcm
   * - vcm
     - input real
     - Common-mode reference, V
   * - vc1
     - input real
     - M1 gates, V, 0.9 to 1.7 (clamped with a warning outside the fit table)
   * - sel_lo, sel_hi
     - input logic
     - Network select, an X or Z reads as low
   * - powered
     - input logic
     - Low while the supplies are not up
   * - outp, outn
     - output real
     - Output, V

.. list-table:: Parameters and their block runs
   :header-rows: 1

   * - Parameter
     - Unit
     - Source in the model bench
   * - UNIT_RES
     - Ohm
     - res_high_po unit of lpf_rmos, 20 mV across it
   * - R2_UNITS_LO, R1_UNITS_LO, N1_LO, N2_LO, and the same for HI
     -
     - traced from the pins of the simulated lpf_rmos netlist
   * - C_MID_LO, C_MID_HI
     - F
     - phase of one lpf_rmos's transadmittance at f0, at the tuned VC1
   * - FIT_TABLE, FIT_SPAN
     - rows of V, S, A/V^3, A/V^2
     - unit pair DC sweep, VC from 0.8 to 1.7 V in 25 mV steps, fit over +-0.15 V
   * - VC2
     - V
     - operating point of lpf_bias and lpf_vc2 with the four composites' gates
   * - C_UNIT, C1_UNITS, C2_UNITS
     - F
     - MIM unit at 1 kHz, and the unit counts read from spice/lpf_integrator.spice
   * - R_LEAD1, R_LEAD2
     - Ohm
     - lead resistor, read from the same file and simulated
   * - A0_OTA1_LO, GBW_OTA1_LO, CIN_OTA1_LO, and the same for OTA2 and HI
     - V/V, Hz, F
     - the filter at the tuned VC1 (see Model bench)
   * - STEP, TOLERANCE, ITERATIONS
     - s, V
     - integration (defaults 20 ns, 10 nV, 40)
   * - START_P, START_N
     - V
     - dead start (defaults 1.2 V and 0 V)

Model bench
-----------

``tclsh benches/model.tcl`` is the command of bench ``model`` in
``signoff/lpf.toml``, which lists lpf_rmos, lpf_ota1, lpf_ota2, lpf_vc2,
lpf_bias and sky130_fd_sc_hd__inv_1 as its cells. It simulates them through
the corner's header and netlist, in this order:

- The units deck: the unit pair as drawn (its geometry from the netlist),
  driven at 0.45 V +- v/2 against a 0.45 V node with its body at 0, the
  res_high_po unit, both lead resistors and both MIM units.
- The replica deck: IBIAS through lpf_bias into lpf_vc2, with the M2 gates of
  four lpf_rmos on VC2, for VC2.
- For each range, the VC1 search of the tune testbench
  (``::lpf::bench::tune``) on lpf_core, with integrators that sense each OTA's
  input current and can break each loop at the OTA's output. The final sweep
  gives the transistors' -3 dB frequency. In the same session each OTA's
  output over input at 1 Hz with the filter driven gives A0, the current into
  its inputs at f0 gives its input capacitance, and the loop broken by a
  voltage injection gives its gain at 1 MHz on its 20 dB a decade slope, as
  the stability testbench reads GBW.
- The composite deck: one lpf_rmos between drive nodes and summing nodes held
  at VCM, at each range's tuned VC1. The ratio of drive to middle node gives
  the middle node's conductance, and the phase of the transadmittance at f0
  the capacitance that gives the model's middle node the same lag.
- The model, compiled with the parameters above at 100 points a period of f0,
  driven at 10 mV differential from its dead start. A DC run gives the
  reference gain, and stepped sines, each read over two whole periods after
  four periods of f0, give the gain at each frequency. False-position steps
  in log f find -3.00 dB to 0.1 %, and the trapezoidal warping is taken out.

It prints model.f3db_err_pct, the worse range's error of the model's -3 dB
frequency against the transistors', and every parameter that it took, with
units in the names. It fails when a simulation fails or a figure is missing.
One run at one corner took 21 s alone and 23 to 30 s with two others beside
it.

.. list-table:: ``signoff sim signoff/lpf.toml model --corner C -j1``, extracted lpf_rmos, schematic OTAs, bias and replica
   :header-rows: 1

   * - Corner
     - 100 kHz: transistors, model
     - Error
     - 400 kHz: transistors, model
     - Error
   * - tt
     - 99.975, 100.207 kHz
     - 0.232 %
     - 399.960, 396.806 kHz
     - 0.789 %
   * - ss_cold
     - 99.990, 100.458 kHz
     - 0.469 %
     - 399.962, 396.144 kHz
     - 0.955 %
   * - ff_hot
     - 99.991, 99.980 kHz
     - 0.011 %
     - 399.612, 394.099 kHz
     - 1.380 %
   * - ss_cold_passives_low
     - 99.994, 100.570 kHz
     - 0.576 %
     - 399.978, 396.771 kHz
     - 0.802 %
   * - ff_hot_passives_high
     - 99.991, 99.680 kHz
     - 0.311 %
     - 399.995, 393.969 kHz
     - 1.506 %

The model_f3db row (3 % at most) holds at all five, and the 400 kHz range is
the worse one everywhere. The tt, ss_cold and ff_hot runs are those of
``make sweeps``.

.. list-table:: Parameters from the same runs, 100 kHz range (400 kHz range)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - tuned VC1 (V)
     - 1.1276 (1.1382)
     - 1.2827 (1.3252)
     - 1.0114 (1.0145)
   * - c1 at VC1 (uS)
     - 3.244 (3.487)
     - 6.063 (7.107)
     - 1.721 (1.775)
   * - c3 at VC1 (uA/V^3)
     - 4.92 (4.65)
     - 1.94 (1.31)
     - 6.89 (6.84)
   * - c2 at VC1 (uA/V^2)
     - -13.10 (-13.24)
     - -14.17 (-14.17)
     - -10.39 (-10.50)
   * - VC2 (V), c1 (uS), c3 (uA/V^3), c2 (uA/V^2) at VC2
     - 0.9871, 0.650, 7.21, -6.92
     - 1.0316, 0.655, 7.38, -7.17
     - 0.9332, 0.617, 6.59, -6.23
   * - unit resistance (kOhm), MIM unit (pF), lead (Ohm)
     - 3.628, 5.000, 738.5
     - 4.034, 5.596, 824.0
     - 3.202, 4.433, 650.0
   * - C_MID (fF)
     - 216 (503)
     - 213 (485)
     - 196 (446)
   * - OTA1 A0 (dB), GBW (MHz), input (pF)
     - 66.9, 26.2, 2.72 (61.9, 26.4, 2.71)
     - 65.7, 18.5, 2.56 (60.0, 18.8, 2.55)
     - 63.6, 32.0, 2.94 (59.0, 32.1, 2.92)
   * - OTA2 A0 (dB), GBW (MHz), input (pF)
     - 61.5, 39.2, 2.11 (54.0, 39.5, 2.08)
     - 60.1, 27.9, 1.98 (52.0, 28.2, 1.95)
     - 58.3, 46.9, 2.33 (51.2, 47.3, 2.26)

The model reads the 400 kHz range 0.8 to 1.5 % low at every corner. In a
direct solution of the model's linear equations at tt, the OTAs take 3.8 %
off the -3 dB frequency of the same network with ideal amplifiers, so a small
error in their representation shows there. In the filter at tt, OTA1's
output over input at 400 kHz lags by 91.3 degrees, against 87.0 degrees for
its one pole. The same direct solution, with both OTAs given a pole and a
second pole (near 6 and 9 MHz) fitted to their output over input at 400 kHz,
came within 0.4 % of the transistors, but the model keeps one pole.

Sweeps
------

``make -j3 sweeps`` runs ``tclsh model/sweeps.tcl CORNER`` for tt, ss_cold and
ff_hot. Each runs the model bench and the thd bench at its corner, and then
the model with that run's parameters, with the tone at f0/10 (10 kHz in the
100 kHz range, 40 kHz in the 400 kHz range) read over one whole period after
twelve periods of f0. It writes these tables, whose figures are the model's:

- ``build/sweeps/CORNER/thd_vc1_RANGE.txt``: VC1 (V), THD (dB) and HD3 (dB) at
  0.8 Vpp differential, VC1 from 0.9 to 1.7 V and the tuned VC1,
- ``build/sweeps/CORNER/thd_amplitude_RANGE.txt``: amplitude (Vpp
  differential), THD and HD3 at the tuned VC1,
- ``build/sweeps/CORNER/check.txt``: the model against the thd bench.

The run took 2 min 43 s on three cores. The model's THD, in dB, from that run:

.. list-table:: THD against VC1, 0.8 Vpp differential, model
   :header-rows: 1

   * - Corner, range
     - 0.9 V
     - 1.0 V
     - 1.1 V
     - 1.2 V
     - 1.3 V
     - 1.4 V
     - 1.5 V
     - 1.6 V
     - 1.7 V
   * - tt, 100 kHz
     - -31.4
     - -50.6
     - -59.1
     - -64.3
     - -71.0
     - -76.9
     - -81.9
     - -86.2
     - -89.8
   * - tt, 400 kHz
     - -31.3
     - -50.8
     - -58.5
     - -63.4
     - -69.9
     - -75.5
     - -80.2
     - -84.2
     - -87.6
   * - ss_cold, 100 kHz
     - -27.7
     - -33.1
     - -55.5
     - -58.6
     - -66.1
     - -72.6
     - -78.0
     - -82.5
     - -86.4
   * - ss_cold, 400 kHz
     - -27.6
     - -33.0
     - -54.8
     - -57.5
     - -64.6
     - -70.8
     - -75.9
     - -80.0
     - -83.6
   * - ff_hot, 100 kHz
     - -41.8
     - -63.7
     - -66.2
     - -71.2
     - -77.1
     - -82.3
     - -86.9
     - -91.0
     - -94.6
   * - ff_hot, 400 kHz
     - -41.9
     - -62.6
     - -65.8
     - -70.5
     - -76.1
     - -81.1
     - -85.5
     - -89.3
     - -92.8

.. list-table:: THD against amplitude at the tuned VC1, model
   :header-rows: 1

   * - Corner, range
     - 0.1 Vpp
     - 0.2 Vpp
     - 0.4 Vpp
     - 0.6 Vpp
     - 0.8 Vpp
     - 1.0 Vpp
   * - tt, 100 kHz
     - -93.3
     - -81.4
     - -69.7
     - -63.4
     - -59.8
     - -58.3
   * - tt, 400 kHz
     - -93.3
     - -81.4
     - -69.7
     - -63.4
     - -59.6
     - -57.9
   * - ss_cold, 100 kHz
     - -100.1
     - -88.1
     - -76.2
     - -69.4
     - -64.8
     - -61.5
   * - ss_cold, 400 kHz
     - -101.7
     - -89.7
     - -77.8
     - -71.0
     - -66.3
     - -62.9
   * - ff_hot, 100 kHz
     - -93.8
     - -82.1
     - -71.6
     - -68.3
     - -65.5
     - -56.6
   * - ff_hot, 400 kHz
     - -93.5
     - -81.8
     - -71.4
     - -68.1
     - -65.1
     - -55.7

Each curve is checked at the tuned VC1 and 0.8 Vpp, a point that both curves
of a range hold, against the thd bench (transistors, extracted lpf_rmos):

.. list-table:: THD at the tuned VC1 and 0.8 Vpp differential
   :header-rows: 1

   * - Corner, range
     - Tuned VC1
     - Model
     - Transistors
     - Model minus transistors
   * - tt, 100 kHz
     - 1.1276 V
     - -59.81 dB
     - -64.03 dB
     - 4.22 dB
   * - tt, 400 kHz
     - 1.1382 V
     - -59.65 dB
     - -62.03 dB
     - 2.38 dB
   * - ss_cold, 100 kHz
     - 1.2827 V
     - -64.81 dB
     - -71.10 dB
     - 6.29 dB
   * - ss_cold, 400 kHz
     - 1.3252 V
     - -66.30 dB
     - -68.10 dB
     - 1.80 dB
   * - ff_hot, 100 kHz
     - 1.0114 V
     - -65.52 dB
     - -68.37 dB
     - 2.85 dB
   * - ff_hot, 400 kHz
     - 1.0145 V
     - -65.11 dB
     - -64.95 dB
     - -0.16 dB

The model's THD lies within 0.2 to 6.3 dB of the transistors' at these points
and is mostly the higher. One point cannot check the shape of a curve, so the
curves show trends, and the THD rows are judged on the transistors alone.
Among what the model leaves out is the charge that the 400 kHz network's M2
gates pump into VC2 at twice the tone, since it holds VC2 fixed.

Notes on the sweeps:

- The fit covers +-0.15 V across a pair. A scratch copy of the model that
  recorded the widest pair voltage after settling read 0.10 V at 0.8 Vpp and
  0.13 V at 1.0 Vpp (tt, 100 kHz range, tuned VC1), inside the fit.
- Without the even term c2 the model gave -55.7 dB at tt in the 100 kHz range
  and lay 4.4 to 15.1 dB above the transistors over the six points.
- With c1 and c3 alone, the lone 100 kHz composite has -48.6 dB of HD3 at
  0.8 Vpp by the T network's third-order transfer
  (``::lpf::composite::response`` at tt, VC1 = 1.1234 V), where the rmos testbench reads -59.0 dB of THD for
  the transistors. Most of the cubic model's excess distortion therefore lies
  in the composite, not in the loop.
