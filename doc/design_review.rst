Design review
=============

The plan was reviewed by reading and hand calculation against the specification
and its locked limits, before any circuit was drawn. Every case below was worked
through to a failure of the plan as it then stood. The plan now carries the fix,
and the last column names the run that covers it. No limit was eased.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Cancellation placed near VC1 = 1.3 V at tt. M1 is then far enough above
       threshold that its c3 is negative while M2's is positive, so equation (8)
       has no positive delta and M2 adds distortion.
     - Blocks thd_100k
     - Cancellation in M1's moderate inversion (tuned VC1 about 1.0 to 1.1 V at
       tt), with the tuned VC1 kept below the c3 sign change at every corner.
     - ``make fit`` prints c3 against VC and its sign change at tt, ss_cold and
       ff_hot. A tcltest case in ``tests/composite.test`` fails when c3(VC1)
       and c3(VC2) differ in sign. ``thd`` at every corner.
   * - R2
     - Replica fed with microamps sits 0.6 V above threshold, so VC2 needs more
       than a 1.62 V VDDIO gives, and an nfet gate select can't pass it.
     - Blocks tune and thd
     - Replica at tens of nA from a second mirror stage, M2 aimed at threshold
       or up to 50 mV below. No gate select: the idle network is cut at the VCM
       end of M2.
     - ``make op`` runs ``vc2_op`` at the three corners (VC2, replica current,
       M2 vgs - vth, mirror vds margin).
   * - R3
     - 400 kHz range with 20 MHz OTAs. Q rises 4 to 5 % and the gain at 4 f0 is
       0.8 dB below the ideal Butterworth.
     - Blocks function_tt and function
     - GBW of at least 40 MHz (OTA1) and 25 MHz (OTA2) under load, a phase-lead
       resistor in series with each integrating capacitor, 200 Ohm bench source.
     - ``func`` in both ranges at every corner; ``stab`` prints each OTA's GBW.
   * - R4
     - OTA2 driving the ADC needs about 96 uA in its output stage alone. Fixing
       R3 with current instead puts the total over 300 uA.
     - Costs margin
     - Separate budgets per OTA, and R3 fixed by phase lead rather than current.
     - ``stab`` at ss_cold and ff_hot; ``supply`` at tt in both ranges.
   * - R5
     - At ss_cold and 1.1 V, the pfet pair's threshold leaves 0.55 V for VGS,
       so a pair in moderate inversion pushes the tail out of saturation.
     - Costs margin, can block pm_ota
     - Input pair in weak inversion, n-wells tied to the pair's source, tail vds
       of at least 100 mV at ss_cold.
     - ``ota_op`` at ss_cold prints the tail's vds and the pair's vgs and gm/Id.
   * - R6
     - Power-up at ss_cold: the output stage works before the input pair, both
       outputs rise to VDD, and a CMFB that acts only on the first stage can't
       recover.
     - Blocks startup
     - CMFB acting on the output stage's PMOS loads. VCM only sinks the replica
       current.
     - ``start``: 10 us and 1 ms ramps in both orders, VCM undriven for 20 us,
       outputs started at VDD by ``.ic``, and 1.6 Vpp at f0 for 20 us.
   * - R7
     - I/O supply first and RST_N released, core supply 50 us later. READY rises
       over unsettled outputs.
     - No row catches it
     - READY held low for at least 100 us after reset, and RST_N held low until
       both supplies are up.
     - Waits for lpf_ctrl. Listed in ``signoff/pending``.
   * - R8
     - SEL followed the raw RANGE pin while READY followed a synchroniser, so
       short RANGE pulses moved the switches without READY falling.
     - Would fail logic_bench
     - SEL decoded from the synchroniser's last flop.
     - Waits for lpf_ctrl and its Icarus bench. Listed in ``signoff/pending``.
   * - R9
     - A routed control netlist and a 10 MHz clock in every bench put one thd
       run near 29 minutes.
     - Blocks the run-time budget
     - Row benches run lpf_core with kit inverters on SEL. Only ``func`` and
       ``start`` run the whole lpf.
     - Bench times at tt in ``doc/design_notes.rst``.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The start-up row times the outputs to their own final values. A filter
       whose outputs stick at VDD reaches that "final value" at once and passes.
     - A dead power-up passes
     - ``start`` reports a failing settling time for any case in which an
       output of either OTA ends more than 20 mV from VCM.
     - ``start`` at every corner, every case.
   * - S2
     - With the CMFB on only a share of the output PMOS loads, the fixed share
       keeps pulling up harder than the composites pull down, so the outputs
       stay at VDD.
     - Blocks startup
     - The CMFB controls the whole output PMOS load current.
     - ``start`` case ``outputs_at_vdd`` at every corner.
   * - S3
     - READY delays as fixed clock counts suit only one CLK frequency. At
       20 MHz the counts chosen at 1 MHz raise READY 20 times too early.
     - Wrong ADC samples
     - Counts sized for 20 MHz (2000 after reset, 400 after a change to the
       100 kHz range, 100 after a change to the 400 kHz range), READY's delays
       checked at 20 MHz, and CLK stopped in ``func`` and ``start`` once the
       range is latched.
     - Waits for lpf_ctrl. Listed in ``signoff/pending``.

Changes to the plan
-------------------

Two changes to the architecture were made while the composite was designed
(C1 and C2), and the first whole run showed a fault of the plan itself (C3).
None of them has yet had a review by reviewers who had no part in it, and all
three are listed in ``signoff/pending`` until they have.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - M2's range switch at the VCM end. The idle network's M2 channels follow
       the drive through the idle R2, and their gate charge pumps VC2 at twice
       the tone (15 mV peak, THD of -28 dB at tt in the 100 kHz range).
     - Blocks thd_100k
     - The switch sits between the middle node and M2, and M2's source is on
       VCM.
     - ``rmos`` and ``thd`` at every corner
   * - C2
     - VC2 as a 25 nA node loaded by about 65 pF of M2 gates. It needs
       milliseconds to start, and the active 400 kHz network pumps it at twice
       the tone.
     - Blocks startup and thd_400k_stretch
     - A buffer in lpf_vc2 drives VC2 from the replica node.
     - ``start`` watches VC2 as well as the outputs; ``rmos`` and ``thd``
   * - C3
     - Offset budget for a T-network composite. The budget takes the output
       offset as 3.2 times one OTA's, as for two-terminal resistors. The M2
       branches to VCM give the composite a DC path from its middle node, so
       the OTA offsets reach the output with a gain near ten (21.1 mV sigma).
     - Blocks offset_100k and offset_400k
     - None yet. The figure is listed as unmet.
     - ``offset`` at tt, 30 samples
