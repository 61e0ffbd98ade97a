Design review
=============

The architecture was reviewed by reading and hand calculation against the
specification and its locked limits, before any circuit was drawn. Every case
below was worked through to a failure of the architecture as it then stood.
The architecture now carries the fix, and the last column names the run that
covers it. No limit was eased.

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
     - ``ota_op`` at every corner prints vds - vdsat of each tail, CMFB
       tail and mirror output (project row tail_headroom).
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
     - ``logic`` (Icarus, RTL and model): both supply orders with a 50 us gap,
       RST_N released after both supplies, READY never high before 100 us
       and the model settled within 1 % when READY rises. ``start`` runs
       the routed lpf_ctrl with RST_N held low until both supplies are up.
   * - R8
     - SEL followed the raw RANGE pin while READY followed a synchroniser, so
       short RANGE pulses moved the switches without READY falling.
     - Would fail logic_bench
     - SEL decoded from the synchroniser's last flop.
     - ``logic``: RANGE toggled just after a clock edge and as pulses shorter
       than a period at 20 MHz and 1 MHz, READY falling on the edge where SEL
       moves and low for the count after every change of SEL. The planted
       fault ``tests/faults/sel_from_first_flop.patch`` fails logic_bench.
   * - R9
     - A routed control netlist and a 10 MHz clock in every bench put one thd
       run near 29 minutes.
     - Blocks the run-time budget
     - Row benches run lpf_core with kit inverters on SEL. Only ``func`` and
       ``start`` run the whole lpf with the routed lpf_ctrl, and ``supply`` takes its idle current too.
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
     - ``logic`` checks the counts and the delays at 20 MHz and at 1 MHz.
       ``func``, ``start`` and ``supply`` run the routed lpf_ctrl with eight
       CLK edges at 20 MHz after RST_N rises, then CLK stopped.

Changes to the architecture
---------------------------

The first whole run showed a fault of the architecture itself (C3), and two
changes were made while the composite was designed (C1 and C2). The
architecture was changed and reviewed again, by reading and hand calculation
against the specification, the architecture and the first cut's netlists and
notes, by a reviewer who had no part in it. That review judged C1 and C2
sound and found four more faults (D1 to D4). No limit was eased.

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
       VCM. The idle M1 channels now pump VC1 by about 0.3 mV through its
       10 kOhm source, and each switch adds under 1 % to its branch.
     - ``rmos``, and ``thd`` at every corner
   * - C2
     - VC2 as a 25 nA node loaded by the M2 gates (about 17 pF). It needs
       milliseconds to start, and the active 400 kHz network pumps it at twice
       the tone.
     - Blocks startup and thd_400k_stretch
     - A unity-gain buffer in lpf_vc2 drives VC2 from the replica node.
     - ``start`` watches VC2 as well as the outputs; ``rmos`` and ``thd``
   * - C3
     - Offset with T-network composites, loop damped at integrator 1. A
       composite takes r v / R_eff from a summing node held at v, with
       r = 1 + R2 G_M2 (about 2.9), so both OTA offsets reach the output as
       r sqrt(9 s1^2 + s2^2), 21.1 mV sigma against 6 mV.
     - Blocks offset_100k and offset_400k
     - The loop is damped at integrator 2 (C1 = 10 pF, C2 = 5 pF per side).
       Integrator 1 is then lossless, the output offset is 2 r s1 from OTA1
       alone and the DC gain is 1 / (1 + 2 r / A1). lpf_ota1 is sized for
       offset and gain, lpf_ota2 for bandwidth.
     - ``offset`` at tt, 30 samples; ``ota_offset`` (OTA1's input offset,
       30 samples); ``stab`` prints A0 under load for each OTA
   * - D1
     - CMFB loop gain bought with current. With a diode-loaded CMFB pair
       mirrored into the output loads, 40 dB of loop gain needs about seven
       times the output current (over the 300 uA row), and the residual CM
       error (22 mV at ff_hot) does not fall below the start bench's 20 mV
       band.
     - Blocks startup at ff_hot, or supply_current
     - The CMFB error amplifier has voltage gain (current-source loads), so
       the loop gain comes from gain and the error falls as 1 / (1 + T).
     - ``stab`` prints the CMFB DC loop gain per OTA; ``start`` at every
       corner
   * - D2
     - The 60 dB budget for A1 rested on a loss that finite gain could not
       explain. The first cut lost 0.96 dB at f0/10 in the 400 kHz range at
       ff_hot and 0.33 dB at tt, where 48 dB of loaded gain through the T
       networks explains about 0.1 dB.
     - Blocks function at ff_hot
     - The loss is accounted for (DC transfer of the core, each OTA's gain
       under its own load, the common mode of every node) and fixed at its
       cause before OTA1 is sized.
     - The account in the design notes (section Loop damped at integrator 2),
       from ``stab`` and ``func`` at ff_hot; ``func`` at every corner
   * - D3
     - Mismatch in the 50 nA replica chain. Mirror devices of 0.5 to 2 um2
       give a sigma of ln I near 0.3, so M2's overdrive moves about 11 mV per
       sigma. At +2 sigma the tuned VC1 of the 400 kHz range at ss_cold moves
       from 1.418 V to about 1.63 V, and past 1.70 V at 2.5 sigma. No row
       catches it, since tune and thd run without mismatch.
     - About 0.6 % of parts untunable at ss_cold
     - Every device of the chain from IBIAS to the replica is built from
       large equal units, for a sigma of M2's overdrive of 3 mV or less,
       buffer offset included.
     - ``vc2_mismatch`` (30 samples at tt), recorded in
       ``doc/composite.rst``
   * - D4
     - Run time of hd2. Each of 30 samples ran a VC1 bisection of about ten
       AC runs and an 81-point DC sweep, about 255 s a sample and 128 of the
       run's 192 CPU minutes.
     - Costs the run-time budget
     - A secant search from fixed starting values (three to five AC runs)
       and an 11-point DC sweep, in one ngspice session with the search.
     - Bench times of one whole run in ``doc/design_notes.rst``

Review of the landed filter
---------------------------

Once every row of the specification was met, the filter was reviewed again by
reading its netlists and rerunning its testbenches, by a reviewer who had no
part in its design. The review found four faults that no row caught (L1 to
L4), and a later run found L5. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Two feedback loops were shown by no CI testbench: each OTA's
       first-stage common-mode loop (through the load gates, with a return
       ratio that is non-minimum-phase at about 44 dB at ss_cold and a margin
       that no run had read) and the VC2 buffer's loop (about 79 degrees in one run
       outside CI).
     - No row catches it
     - Both loops broken at a gate on a probed copy of the cell and measured
       by Tian's method at every corner, in both ranges, at three values of
       VC1, and a 20 mV step on VCM that prints each common mode's overshoot
       and settling.
     - ``loops`` (project rows pm_cm1 and pm_vc2, at least 55 degrees at
       every corner) and ``vcm_step`` (``make vcm``)
   * - L2
     - Tails out of saturation at ss_cold. The CMFB tail had 62 mV of vds
       against 67 mV of vdsat in lpf_ota1 and 49 against 77 mV in lpf_ota2,
       losing 22 % and 35 % of its current, and the input tail lost about 24 %
       of its current against tt, although the common mode of 0.45 V is there
       to keep the input tail saturated at 1.1 V, slow and cold.
     - Costs CMFB gain and GBW at ss_cold
     - ``ota_op`` prints vds - vdsat of every tail, CMFB tail and mirror
       output, and the devices that missed were resized.
     - ``ota_op`` (project row tail_headroom, at least 20 mV at every corner)
   * - L3
     - The supply row was read with CLK stopped after eight edges, in the
       middle of lpf_ctrl's count, while lpf_ctrl draws 7.9 uA more when it
       counts at 20 MHz (296.1 uA at tt against 300 uA).
     - Hides current that the supply row must hold
     - ``supply`` runs CLK at 20 MHz while lpf_ctrl counts and after READY,
       and takes the worse. lpf_ctrl stops its counters once READY is high.
     - ``supply`` (row supply_current); ``logic`` checks READY with CLK
       running
   * - L4
     - The README and the datasheet said that VCM sinks 25 nA, while the
       replica's ten units draw 135, 189 and 249 nA at ss_cold, tt and ff_hot.
     - Wrong figure on a pin that the system must drive
     - The VCM pin current is printed at every corner and the documents
       give it.
     - ``loops`` prints the pin current at every corner in CI, and
       ``vcm_step`` before its step
   * - L5
     - ``stab`` read the output CM loop through the CMFB reference, which
       enters lpf_ota2's loop unlike the output, and missed 41 degrees at
       ss_cold_passives_low.
     - Hides a missed pm_cmfb
     - Break at the CMFB pair's gate, smaller pair in lpf_ota2
     - ``stab`` (pm_cmfb)

Review of the on-chip tuning loop
---------------------------------

The architecture now goes beyond the specification with an on-chip loop that
sets VC1 from a master lpf_rmos balanced against a switched-capacitor
reference. Before it was built, a reviewer who had no part in it read the
specification, the architecture, the earlier findings and the built netlists
and documents, and worked by hand calculation. It found five faults, all in
the loop. The loop is not built yet, so only E2 has its run today, and the
others name the runs that will cover them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The loop amplifier's offset on the master's summing node. The
       composite takes r v / R_eff from a node held at v and the SC reference
       f C_S v, so each mV of offset moves the balance by about 5.5 % of f3dB
       with a 30 mV step. An amplifier matched like lpf_ota1 gives 3.2 %
       sigma.
     - Blocks the loop's mismatch and corner rows
     - A chopper-stabilised amplifier, with the SC capacitors of both halves
       swapped in step, for a residual of 0.05 % or less. The master's drive
       is not chopped.
     - To come with the loop: its mismatch row with mismatch on the
       amplifier, choppers and switches, and a run that unbalances the
       amplifier by 2 mV either way at three corners
   * - E2
     - A DC master can't see what sets the slaves' f0. At tt the master
       balances at VC1 = 1.123 V while the filter tunes to 1.128 V (100 kHz)
       and 1.138 V (400 kHz), so with equal C_S the loop leaves the ranges
       about 1 % and 3 % low. Each OTA's finite GBW through the r-loaded
       summing node and the slaves' output common mode make the difference.
     - Blocks the loop's 400 kHz row
     - The gap is measured at every corner and crossing in both ranges, and
       each range gets its own C_S centred on its mean gap.
     - ``make gap`` (``benches/gap.tcl``), recorded in ``doc/tuning.rst``
   * - E3
     - The SC reference at 20 MHz on a 6 uA budget settles C_S to only 79 %
       of the step, each charge packet lands on VC1 as about 4.4 mV peak to
       peak, and the CLK duty cycle moves f3dB by 0.8 %.
     - Blocks the loop's ripple row and its systematic budget
     - MIM reservoirs of at least 20 C_S across the step and comparison
       nodes, phases of one whole CLK period from a toggle flop, and a PMOS
       follower onto VC1.
     - To come with the loop: its ripple row, runs at CLK duty 45 % and
       55 % and with 10 pF on VC1, and a run that prints each reservoir node
       against its mean
   * - E4
     - A loop that moves 0.5 mV a clock settles in 220 to 400 us, long after
       READY, and a 300 us testbench takes about 6 minutes a corner.
     - Blocks the loop's settling row and the run-time budget
     - C_INT per range for a 12 us time constant at ss_cold, a preset of
       1.17 V at reset and when TUNE rises, READY held for seven time
       constants, and a loop testbench without the OTAs for about 80 us.
     - To come with the loop: its settling row from the preset and from
       either rail, and lpf_ctrl's bench for READY in TUNE mode
   * - E5
     - With CLK stopped in TUNE mode the reference delivers nothing while the
       master's current flows, so VC1 runs to a rail with READY high.
     - Hands the ADC data at the wrong f0
     - A CLK-activity detector holds C_INT, moves the master's drive to VCM
       and clears READY through lpf_ctrl, which runs its count again on
       restart.
     - To come with the loop: its hold row at tt and ff_hot and the same
       sequence in lpf_ctrl's bench
