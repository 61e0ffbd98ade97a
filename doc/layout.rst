lpf_rmos layout
===============

lpf_rmos is drawn by one Magic Tcl script, ``layout/lpf_rmos.tcl``, which
``make layout`` runs in batch Magic with the sky130A tech. It paints every unit
itself, following the kit generator's own geometry for res_high_po and
nfet_01v8_lvt, and routes with its own straight wires. The result goes to
``build/layout/lpf_rmos.gds`` (and a ``.mag`` beside it), which
``signoff/lpf_rmos.toml`` judges against ``build/xschem/lpf_rmos.spice``.

.. image:: figures/lpf_rmos_layout.png
   :width: 300

``make datasheet`` draws the picture with ``doc/plots/layout.py``.

Floorplan
---------

The cell is one column of 18 rows inside a p-tap guard ring on VSS. Each row
holds one kind of unit, and both networks (LO for 100 kHz, HI for 400 kHz) run
through every row. From the bottom up:

.. list-table::
   :header-rows: 1

   * - Rows
     - Units
     - Per row (P and N each)
     - Group pattern
   * - 5
     - M2, nfet_01v8_lvt 0.5 x 5 um, y to VCM, gate VC2
     - HI 16, LO 4
     - HHHLHHLHHH
   * - 2
     - Summing-end switch, nfet_01v8_lvt 3 x 0.5 um, x to SP or SN
     - HI 4, LO 1
     - HI PNNP, LO PN, HI PNNP, second row mirrored
   * - 4
     - R1, res_high_po 1 x 10 um
     - LO 16, HI 4
     - LLLHLLHLLL
   * - 2
     - M2-branch switch, 3 x 0.5 um, middle node to y
     - HI 4, LO 1
     - as the other switch rows
   * - 3
     - M1, 0.5 x 5 um, middle node to x, gate VC1
     - HI 8, LO 2
     - HHLHH
   * - 2
     - R2, res_high_po 1 x 10 um
     - LO 16, HI 4
     - LLLHLLHLLL

Every letter of a pattern is a group of four units of that network in the
order P N N P, so the P and N halves of each row share one centroid and the
H groups sit symmetrically about the row centre. The switch rows hold a single
LO unit per half, so their second row swaps P and N. Every row ends in one
dummy unit at each side, with drain, gate and source (or both resistor heads)
in one piece of metal1 that drops onto a p-tap strip. LVS therefore sees the
36 dummies as shorted devices on VSS and drops them. A p-tap strip runs under
every row and joins the ring on both sides, which keeps every n-diffusion
within the 15 um of LU.2.

Each half of each network is one resistor string, DP (or DN) through R2 to
the middle node and on through R1 to x. The strings snake through the
resistor rows, and the N strings are the mirror image of the P strings, so
every P string turn has an N turn at the same height on the other side. The
M1 rows and the M2-branch switch rows sit between R2 and R1, where the strings
pass through the middle nodes. The R1 rows are turned upside down, so the
middle nodes leave the resistor rows on the side that faces those switches.

Routing
-------

Every terminal leaves its unit vertically on a metal1 stub and lands by a via
on a horizontal metal2 track above or below the row. The script packs each
side's nets onto tracks by left-edge assignment, and a net that leaves its row
climbs a vertical metal1 riser beside the array.

- P nets (mp, xp, yp, DP, SP) climb on the left and N nets on the right, so
  the two halves of a node never run side by side. The risers nearest the
  array carry the middle nodes and the x nodes.
- On every row side, the tracks of one half lie next to the devices and those
  of the other half outside, with the shared nets (VC1, VC2, VCM, SEL_LO,
  SEL_HI) between them. Rows alternate which half is inside.
- Risers of nets whose rows do not overlap share a column.

Every port is labelled on its metal1 riser, and VSS on the ring, in the top
cell.

Results
-------

The DRC, LVS, extraction, scaling and fault figures are from ``signoff run
signoff/lpf_rmos.toml`` on the extracted layout, which ends SIGNOFF PASS.

.. list-table::
   :header-rows: 1

   * - Item
     - Result
   * - Size
     - 84.79 x 241.31 um, 20461 um2 (lpf_rmos.area_um2)
   * - DRC, kit KLayout deck (sky130A_mr.drc, one thread)
     - no violation
   * - DRC, Magic drc(full)
     - no violation
   * - LVS (Magic and Netgen)
     - 540 devices and 10 ports match, 36 dummies dropped
   * - Wiring capacitance, whole cell
     - 1491 fF (lpf_rmos.wiring_fF)
   * - Planted fault late_middle_tap
     - caught by lvs
   * - Whole run, 2 cores
     - 11 s wall (16 s of CPU)

The wiring capacitance of a node below is the sum of every extracted
capacitor on it, to VSS and to other nets, in
``build/signoff/layout/netlists/lpf_rmos.spice`` (for example
``awk '/^C/ && ($2 == "mp_hi" || $3 == "mp_hi") {sum += $4} END {print sum}'``).
Junction and gate capacitance are in the device models and not included.

.. list-table::
   :header-rows: 1

   * - Node
     - P (fF)
     - N (fF)
   * - Middle node, 100 kHz network (mp_lo, mn_lo)
     - 49.5
     - 46.2
   * - Middle node, 400 kHz network (mp_hi, mn_hi)
     - 76.6
     - 67.5
   * - Summing node (SP, SN)
     - 22.0
     - 21.6

The scaling row compares R_eff of the 100 kHz network at 100 kHz with four
times R_eff of the 400 kHz network at 400 kHz (``benches/scaling.sp``). It
drives lpf_rmos alone through 200 Ohm per side, with VC1 = 1.05 V through
10 kOhm, VC2 = 1.0 V through 20 kOhm, VCM through 500 Ohm and the summing
nodes held at 0.45 V.

The row carries the reason that lpf_rmos has no core supply, so signoff runs
the deck at the three locked corners, where the corners differ in process,
temperature, passives and VDDIO. The schematic column was made with
``signoff sim signoff/lpf_rmos.toml scaling --corner C --schematic`` on an
earlier copy of the deck that named {vdd} in a parameter that nothing used.
The circuit and sources were the same.

.. list-table::
   :header-rows: 1

   * - Corner
     - R_eff 100 kHz (kOhm)
     - R_eff 400 kHz (kOhm)
     - scale_err_pct, schematic
     - scale_err_pct, extracted
   * - tt
     - 322.86
     - 80.61
     - 0.0045
     - 0.126
   * - ss_cold
     - 337.30
     - 84.20
     - 0.0104
     - 0.149
   * - ff_hot
     - 311.80
     - 77.87
     - 0.0019
     - 0.103

R_eff is from the extracted layout. The testbench also prints the phase of the
400 kHz network's drive voltage over its summing-node current, at 400 kHz and
at 1.6 MHz (4 f0), where the middle nodes' lag counts most.

.. list-table::
   :header-rows: 1

   * - Corner
     - 400 kHz, schematic (deg)
     - 400 kHz, extracted (deg)
     - 1.6 MHz, schematic (deg)
     - 1.6 MHz, extracted (deg)
   * - tt
     - 0.66
     - 0.53
     - 2.63
     - 2.68
   * - ss_cold
     - 0.99
     - 1.00
     - 3.96
     - 4.73
   * - ff_hot
     - 0.44
     - 0.24
     - 1.77
     - 1.38

The limit of the row is 2 %.

Notes
-----

- The P and N middle nodes of the 400 kHz network differ by 9 fF. We have not
  separated the causes. Every gate contact is on the right, so the rows are
  not mirror images, and the three M1 rows put the P tracks inside twice.
- The idle network's middle node follows its drive node, because its x node
  has no other path. Its coupling to the active middle node (about 17 fF,
  mp_hi to mp_lo) then acts as a small capacitor across R2. This is the likely
  reason that the extracted phase at 400 kHz comes out below the schematic's
  at tt and ff_hot.
- Four composites at this size take 0.082 mm2, well over the 0.02 mm2 that the
  area budget gives the filter's resistors. The resistor rows alone take about
  half of the cell.
- Density and antenna rules are not run on this cell.
