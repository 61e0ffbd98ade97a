reetune-lpf datasheet
=====================

reetune-lpf is a fully differential second-order Butterworth low-pass filter
on SKY130, placed in front of the droop-sensing ADC of a processor's supply
monitor. It is a Tow-Thomas loop of two integrators, damped at the second,
whose four resistors are sub-threshold R-MOSFET composites (Worapishet and
Khumsat, "Analysis and Design of Sub-Threshold R-MOSFET Tunable Resistor",
IEICE Transactions on Electronics, vol. E92-C, sections 2.2 and 2.3). The pin
VC1 tunes the -3 dB frequency f0, and a replica bias holds the composites' auxiliary gate
VC2 so that their cubic terms cancel over process and temperature. RANGE
selects an f0 of 100 kHz or 400 kHz through lpf_ctrl, which synchronises
the pin, moves the range switches and holds READY low while the filter
settles. The signal path runs from the 1.2 V core supply, and the tuning
gates, replica, range switches and lpf_ctrl from the 1.8 V I/O supply. Nothing
is trimmed.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 14 72

   * - Pin
     - Domain
     - Function
   * - VDD, VSS
     - 1.1 to 1.3 V
     - Core supply and ground
   * - VDDIO
     - 1.62 to 1.98 V
     - Tuning gates, replica, range switches and lpf_ctrl
   * - INP, INN
     - analog
     - Input, common mode 0.45 V, up to 0.8 Vpp differential
   * - OUTP, OUTN
     - analog
     - Output, common mode 0.45 V, drives 2 pF per side
   * - VCM
     - analog
     - 0.45 V common-mode reference. The pin carries 305 nA out of the
       filter to 408 nA into it (see below)
   * - VC1
     - 0.9 to 1.7 V
     - Tuning of f0, gates only
   * - IBIAS
     - analog
     - 10 uA reference current, sunk by the bias block
   * - RANGE
     - VDDIO logic
     - 0 selects 100 kHz, 1 selects 400 kHz, asynchronous
   * - CLK
     - VDDIO logic
     - 1 to 20 MHz. It may be stopped once READY is high.
   * - RST_N
     - VDDIO logic
     - Active-low reset, asserted asynchronously and released on CLK
   * - READY
     - VDDIO logic
     - High once the filter has settled after reset or a range change

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Min
     - Typical
     - Max
   * - Core supply VDD
     - 1.1 V
     - 1.2 V
     - 1.3 V
   * - I/O supply VDDIO
     - 1.62 V
     - 1.8 V
     - 1.98 V
   * - Temperature
     - 0 C
     - 27 C
     - 70 C
   * - CLK
     - 1 MHz
     - 
     - 20 MHz
   * - Source impedance at INP, INN
     - 
     - 200 Ohm
     - 

The gain includes an error of Rs / Rin, 0.09 % in the 100 kHz range and
0.36 % in the 400 kHz range at 200 Ohm.

The replica sends about 250 nA out of the VCM pin at every corner, and the
composites' M2 branches draw current into it when the outputs sit below VCM,
most at ss_cold in the 400 kHz range. The ``loops`` testbench prints the pin
current from the operating point of lpf_core at both ranges and three values
of VC1 (extracted lpf_rmos, other cells schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - VCM pin current, into the pin (nA)
   * - tt
     - -177 to +33
   * - ss_cold
     - -108 to +308
   * - ff_hot
     - -305 to -260
   * - ss_cold_passives_low
     - -82 to +408
   * - ff_hot_passives_high
     - -296 to -258

The source that drives VCM must hold 0.45 V while it sinks or sources these
currents. The testbenches drive it through 500 Ohm.

Control
-------

RANGE passes a two-flop synchroniser, and a level is selected only once two
synchronised samples agree, so a pulse shorter than a clock period never
reaches the switches. SEL_LO and SEL_HI move, and READY falls, on the fourth
CLK edge after RANGE changes. READY then stays low for a count of CLK periods
sized for 20 MHz. At a slower CLK the waits only grow.

.. list-table::
   :header-rows: 1

   * - Event
     - READY low for
     - At 20 MHz
   * - Release of RST_N
     - 2000 clocks
     - 100 us, the start-up bound
   * - Change into the 100 kHz range
     - 400 clocks
     - 20 us
   * - Change into the 400 kHz range
     - 100 clocks
     - 5 us

A change that arrives while a longer wait runs keeps the longer wait. The
system must hold RST_N low until both supplies are up, because READY counts
from the release of RST_N. While RST_N is low the 100 kHz network is
selected.

Once READY is high, a clock gate (the kit's dlclkp_1) stops the count, the
select flop and READY, and only the synchronisers stay clocked until RANGE
changes. CLK may run on or stop.

Performance
-----------

Every row below comes from one ``signoff run signoff/lpf.toml`` made by
``.ci/run`` on a clean clone, typed out by ``make rows``. The last three rows
are the project's own: the first-stage common-mode loop of each OTA and the
VC2 buffer's loop (``loops``), and the least vds - vdsat of every tail and
mirror output (``ota_op``). Rows marked
transistors simulate the extracted lpf_rmos (its parallel units merged) with
the schematics of lpf_ota1, lpf_ota2, lpf_vc2 and lpf_bias, and ``func``,
``start`` and ``supply`` add lpf_ctrl as routed by the stock OpenROAD flow.
``supply`` runs CLK at 20 MHz and gives the worse of two windows, while
lpf_ctrl counts after reset (278.0 uA at tt, of which lpf_ctrl draws 6.6 uA
in the kit's cell netlists, which carry no junction or wiring capacitance, so
its share on silicon is higher) and once READY is high (272.4 uA, of which
lpf_ctrl draws 1.1 uA in the same netlists, higher on silicon as well).
Min and max run over the locked corners tt, ss_cold and ff_hot and the
project's two passives crossings, and typical is the worst figure at tt.
``signoff run signoff/lpf_crossing_rows.toml`` also holds pm_cmfb at the
crossings ff_hot_low and ff_cold, where it reads 73.4 degrees or more.
Mismatch rows use 30 fixed-seed samples at tt. The model row compares the
real-number model with the transistors at the same corner and VC1. The logic
rows simulate the RTL and the model in Icarus, and the flow rows come from
the routed lpf_ctrl at the slow and fast Liberty corners with a 5 % derate.

.. include:: datasheet_rows.rst

The scaling row of lpf_rmos (R_eff of the 100 kHz network four times that of
the 400 kHz network within 2 %) comes from ``signoff run
signoff/lpf_rmos.toml`` on the extracted layout: 0.126 %, 0.149 % and 0.103 %
at tt, ss_cold and ff_hot.

Curves
------

The response and tuning curves come from ``make datasheet`` (benches
``response`` and ``noise`` at tt, ss_cold and ff_hot), which simulates
lpf_core with the extracted lpf_rmos and the schematic OTAs, replica and bias.

.. figure:: figures/response.png

   Differential response at the tuned VC1, both ranges, three corners.

.. figure:: figures/f3db_vc1.png

   -3 dB frequency against VC1, both ranges, three corners.

The distortion curves are the model's, from ``make sweeps``, with the tone at
f0/10. Each curve was checked at one point, the tuned VC1 and 0.8 Vpp, against
the ``thd`` bench on transistors. The model minus the transistors was -0.2 to
+6.3 dB there (``doc/model.rst``), so the curves show trends, and the
transistor rows above are the figures that count.

.. figure:: figures/thd_model.png

   THD against VC1 and against amplitude (model).

.. figure:: figures/lpf_rmos_layout.png

   lpf_rmos as drawn by ``layout/lpf_rmos.tcl``.

Noise
-----

The figures below are an estimate from the ``noise`` bench, integrated from
100 Hz to 10 f0 at the tuned VC1. ngspice's ``.noise`` gives the OTAs and every
MOS channel. The kit's res_high_po resistors are silent in ngspice, so each
composite is added by hand at its Nyquist noise seen from its summing node,
4kT r / R_T, with R_T and r taken from an AC run of one lpf_rmos. That term
holds the composites' channels too, so the total is high by at most their
share. The SNR is taken against 0.8 Vpp differential.

.. list-table::
   :header-rows: 1

   * - Corner, range
     - .noise (uV rms)
     - Composites (uV rms)
     - Total (uV rms)
     - SNR (dB)
   * - tt, 100 kHz
     - 115.8
     - 106.6
     - 157.4
     - 65.1
   * - tt, 400 kHz
     - 149.8
     - 105.1
     - 182.9
     - 63.8
   * - ss_cold, 100 kHz
     - 112.5
     - 99.2
     - 150.0
     - 65.5
   * - ss_cold, 400 kHz
     - 152.3
     - 96.8
     - 180.4
     - 63.9
   * - ff_hot, 100 kHz
     - 122.8
     - 115.0
     - 168.2
     - 64.5
   * - ff_hot, 400 kHz
     - 155.7
     - 113.9
     - 192.9
     - 63.3

Known limits
------------

- The loaded GBW of both OTAs stays below the architecture's 40 MHz budget
  (22.1 MHz for lpf_ota1 at ss_cold), and lpf_ota1's loaded gain is 57.6 dB
  against a 60 dB budget at ff_hot. Every function row is met with them.
- The ``start`` testbench took about 3 to 7 minutes a corner in the clean run
  above, with lpf_ctrl in its seven transients, over the 2 minutes a
  testbench may take. The whole ``.ci/run`` took 12 min 10 s on 8 cores.
- Both are listed in ``signoff/pending``.
- The curves above come from ``make datasheet`` and ``make sweeps`` before
  the OTAs were resized for current and headroom, and were not drawn again.
  The noise table was run again on the resized OTAs (``signoff sim
  signoff/lpf.toml noise --corner tt,ss_cold,ff_hot``) and moved by at most
  1.6 uV rms.
