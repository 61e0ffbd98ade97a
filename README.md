# reetune-lpf

reetune-lpf is a fully differential second-order Butterworth low-pass MOSFET-C
filter on SKY130. It sits in front of the droop-sensing ADC of a processor's
on-die supply monitor. A pin selects a -3 dB frequency f0 of 100 kHz or
400 kHz, and the pin VC1 tunes it. Every filter resistor is a sub-threshold R-MOSFET composite
(Worapishet and Khumsat, "Analysis and Design of Sub-Threshold R-MOSFET Tunable
Resistor", IEICE Transactions on Electronics, vol. E92-C, sections 2.2 and 2.3)
whose auxiliary gate VC2 comes from a replica bias, so its cubic term cancels
over process and temperature.

The signal path runs from the 1.2 V core supply (1.1 to 1.3 V) and the tuning
gates, replica and range switches from the 1.8 V I/O supply (1.62 to 1.98 V),
over 0 to 70 C. Nothing is trimmed.

## Block diagram

```
            +------------------- Rfb (crossed) ---------------------+
            |                                                        |
 INP/INN -- Rin --+-- [lpf_int1: lpf_ota1, 2C] -- R12 --+-- [lpf_int2: lpf_ota2, C] --+-- OUTP/OUTN
                                                       |                            |  (2 pF ADC load)
                                                       +------------ Rq ------------+

 Rin, Rfb, R12, Rq: lpf_rmos (100 kHz and 400 kHz networks, SEL_LO / SEL_HI), C = 5 pF per side
 lpf_vc2: replica bias, VC2 to every M2 gate       lpf_bias: IBIAS (10 uA) to both OTAs and the replica
 RANGE, CLK, RST_N -> lpf_ctrl (sky130_fd_sc_hd on VDDIO) -> SEL_LO, SEL_HI, READY
```

Integrator 1 is lossless and integrator 2 is damped by Rq. Each composite is a
T network, so integrator 1 holds the DC balance of Rin against Rfb, and the
output offset and the DC gain error come from lpf_ota1 alone (2 r times its
input offset, with r about 2.9).

| Cell | View | Contents |
|---|---|---|
| lpf_rmos | xschem leaf, hand-written; layout drawn by `layout/lpf_rmos.tcl` | One differential composite with both range networks and their switches |
| lpf_vc2 | xschem leaf, hand-written | Replica bias for VC2 with its buffer |
| lpf_ota1, lpf_ota2 | xschem leaves, typed out by `cells/gen/lpf_ota.tcl` | Two-stage Miller OTAs with CMFB on the output stage, OTA1 sized for offset and gain, OTA2 for bandwidth |
| lpf_bias | xschem leaf, typed out by `cells/gen/lpf_bias.tcl` | Mirrors from IBIAS to both OTAs and the replica |
| lpf_integrator | SPICE | `lpf_int1` (10 pF per side) and `lpf_int2` (5 pF per side): OTA, MIM capacitors, phase-lead resistors, estimated wire loads of the OTA nodes |
| lpf_core | SPICE | Two integrators, four composites, replica and bias |
| lpf | SPICE top | lpf_core and lpf_ctrl as routed by the stock OpenROAD flow |
| lpf_ctrl | SystemVerilog, `rtl/lpf_ctrl.sv` | RANGE synchroniser, range select and READY timer, whose clock is gated off once READY is high, through the flow by `flow/run.sh` |
| lpf_model | SystemVerilog reals, `model/lpf_model.sv` | The filter as its equations, with parameters from block runs at each corner |

## Pins

| Pin | Domain | Function |
|---|---|---|
| VDD, VSS | 1.1 to 1.3 V | Core supply and ground |
| VDDIO | 1.62 to 1.98 V | Tuning gates, replica, range switches, lpf_ctrl |
| INP, INN | analog | Input, common mode 0.45 V, up to 0.8 Vpp differential |
| OUTP, OUTN | analog | Output, common mode 0.45 V, drives 2 pF per side |
| VCM | analog | 0.45 V common-mode reference; the replica sends about 250 nA out of the pin and the composites draw current in, so the pin current runs from 305 nA out to 408 nA in (`loops` testbench) |
| VC1 | 0.9 to 1.7 V | Tuning of f0, gates only |
| IBIAS | analog | 10 uA reference current, sunk by the bias block |
| RANGE | VDDIO logic | 0 selects 100 kHz, 1 selects 400 kHz |
| CLK | VDDIO logic | 1 to 20 MHz, may stop once READY is high |
| RST_N | VDDIO logic | Reset, held low by the system until both supplies are up |
| READY | VDDIO logic | High once the filter has settled after reset or a range change |

The testbenches drive INP and INN through 200 Ohm, VC1 through 10 kOhm and VCM
through 500 Ohm, so the gain includes an error of Rs / Rin (0.09 % in the
100 kHz range, 0.36 % in the 400 kHz range).

## Results

The datasheet, `doc/datasheet.rst`, gives every row of the specification and
every row of the project's own (pm_cm1, pm_vc2 and tail_headroom) with its
least, typical and greatest figure from the last whole `signoff run` of
`.ci/run` on a clean clone, and says for each whether it comes from the
transistors (extracted lpf_rmos with schematic OTAs, replica and bias), the
model, the RTL or the routed lpf_ctrl. In that run `signoff/lpf.toml` ended
SIGNOFF PASS, with all 21 rows met and its three planted faults caught, and
`signoff/lpf_rmos.toml` ended SIGNOFF PASS, with its scaling row met (0.126 %,
0.149 % and 0.103 % at tt, ss_cold and ff_hot against 2 %, extracted), DRC and
LVS clean and its planted layout fault caught.
`signoff/lpf_crossing_rows.toml` ended SIGNOFF PASS, with pm_cmfb met at the
crossings ff_hot_low and ff_cold (73.4 degrees or more). The supply row reads
278.0 uA at tt with CLK at 20 MHz while lpf_ctrl counts, and 272.4 uA once
READY is high (`signoff sim signoff/lpf.toml supply --corner tt`).

`signoff/pending` lists the OTA bandwidth and gain budgets of the
architecture and the run time of the `start` testbench (about 3 to 7 minutes a
corner in that run, against 2 minutes). `.ci/run` took 12 min 10 s on 8 cores
(48 CPU minutes), of which `signoff run signoff/lpf.toml` took 8 min 59 s for
the rows and 1 min 13 s for the faults.

## Tools and commands

The project needs the SKY130 PDK under `PDK_ROOT`, ngspice, xschem, Magic, Tcl 8.6
with tcllib, Icarus Verilog, Yosys with its slang front end, OpenROAD with the
OpenROAD flow scripts under `FLOW_HOME`, KLayout, and `signoff`, the sign-off
command installed on the design machines. The datasheet's plots need Python 3
with matplotlib (`pip install matplotlib`), outside CI.
Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN
means that every failure is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | Netlists the xschem leaves into `build/xschem`, draws lpf_rmos into `build/layout`, extracts it into `build/extracted`, and takes lpf_ctrl through the stock flow into `build/flow` and as kit cells into `build/logic/lpf_ctrl.spice` |
| `make sim` | The main job: the `func` testbench at tt, printing the gain at f0/10, f0 and 4 f0 in both ranges |
| `make test` | The tcltest suite, then `signoff run` on each configuration in `signoff/` |
| `make crossings` | tune, stab, loops, start (10 us ramps) and thd (100 kHz range) at the five crossings of `signoff/crossings/lpf_crossings.toml`, outside CI |
| `make gap` | The filter's tuned VC1 against the DC balance of one lpf_rmos on an SC reference, at every corner and crossing, typed out into `doc/gap_rows.rst`, outside CI |
| `make vcm` | A 20 mV step on VCM at the five corners of `signoff/lpf.toml`, printing each common mode's overshoot and settling, outside CI |
| `make rows` | Types out `doc/datasheet_rows.rst` from the last `signoff run signoff/lpf.toml` |
| `make fit` | The composite's unit-pair fit at tt, ss_cold and ff_hot |
| `make sweeps` | The model's THD against VC1 and against amplitude at three corners, each checked at one point against the `thd` testbench, outside CI |
| `make datasheet` | The `response` and `noise` testbenches at three corners and the datasheet's plots, outside CI |
| `make op` | The replica's operating point at three corners and the OTAs' at ss_cold |

`.ci/run` installs the Debian packages it uses, builds everything and runs
`make test`, then prints `signoff/pending`.

## Documents

- `doc/datasheet.rst`: pins, operating conditions, every row over the corners, curves and noise
- `doc/model.rst`: the real-number model, its bench and its sweeps
- `doc/composite.rst`: the composite resistor, its fit and the replica
- `doc/design_review.rst`: faults found in the architecture and the runs that cover them
- `doc/design_notes.rst`: design failures met on the way, with cause and fix
- `doc/layout.rst`: the lpf_rmos layout, its checks and its scaling figures
- `doc/crossings.rst`: each block's shortest testbench at the crossings of the specification's ranges
- `doc/tuning.rst`: the gap between the filter's tuned VC1 and an on-chip master's balance
