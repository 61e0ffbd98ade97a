# reetune-lpf

reetune-lpf is a fully differential second-order Butterworth low-pass MOSFET-C
filter on SKY130. It sits in front of the droop-sensing ADC of a processor's
on-die supply monitor. A pin selects a 100 kHz or a 400 kHz corner, and the pin
VC1 tunes it. Every filter resistor is a sub-threshold R-MOSFET composite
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
 RANGE -> kit inverters on VDDIO -> SEL_LO, SEL_HI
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
| lpf | SPICE top | lpf_core and the RANGE decode in sky130_fd_sc_hd cells |

## Pins

| Pin | Domain | Function |
|---|---|---|
| VDD, VSS | 1.1 to 1.3 V | Core supply and ground |
| VDDIO | 1.62 to 1.98 V | Tuning gates, replica, range switches, decode |
| INP, INN | analog | Input, common mode 0.45 V, up to 0.8 Vpp differential |
| OUTP, OUTN | analog | Output, common mode 0.45 V, drives 2 pF per side |
| VCM | analog | 0.45 V common-mode reference, sinks the replica current (25 nA) |
| VC1 | 0.9 to 1.7 V | Corner tuning, gates only |
| IBIAS | analog | 10 uA reference current, sunk by the bias block |
| RANGE | VDDIO logic | 0 selects 100 kHz, 1 selects 400 kHz |

The testbenches drive INP and INN through 200 Ohm, VC1 through 10 kOhm and VCM
through 500 Ohm, so the gain includes an error of Rs / Rin (0.09 % in the
100 kHz range, 0.36 % in the 400 kHz range).

## Results

All figures come from one `signoff run signoff/lpf.toml` with the extracted
lpf_rmos (its parallel units merged by `make extracted`) and the schematics of
lpf_ota1, lpf_ota2, lpf_vc2 and lpf_bias. The corners are the locked tt,
ss_cold (ss, 1.1 V, 0 C, res and cap high, VDDIO 1.62 V) and ff_hot (ff,
1.3 V, 70 C, res and cap low, VDDIO 1.98 V), and two crossings that the
project holds as corners of its own, ss_cold_passives_low (ss, 1.1 V, 0 C,
res and cap low) and ff_hot_passives_high (ff, 1.3 V, 70 C, res and cap high),
in the columns marked "low" and "high". Mismatch rows use 30 fixed-seed
samples at tt. The verdict was SIGNOFF OPEN: every transistor row is met, and
the model and logic rows are listed in `signoff/pending`. Nothing here is
signed off.

| Row | Limit | tt | ss_cold | ff_hot | low | high | Testbench |
|---|---|---|---|---|---|---|---|
| function_tt | 0.5 dB max | 0.081 dB | | | | | func |
| function | 0.5 dB max | 0.081 dB | 0.085 dB | 0.107 dB | 0.085 dB | 0.124 dB | func |
| tune_100k | 2 % max | 0.025 % | 0.010 % | 0.009 % | 0.006 % | 0.010 % | tune |
| tune_400k | 2 % max | 0.010 % | 0.009 % | 0.097 % | 0.005 % | 0.001 % | tune |
| thd_100k, thd_100k_stretch | -45 dB, stretch -55 dB max | -64.0 dB | -71.1 dB | -68.4 dB | -59.6 dB | -75.7 dB | thd |
| thd_400k_stretch | -55 dB max | -62.0 dB | -68.1 dB | -64.9 dB | -60.3 dB | -72.2 dB | thd |
| hd2_mismatch | -50 dBc max, every sample | -74.6 dBc worst | | | | | hd2 |
| offset_100k | 6 mV sigma max | 2.67 mV | | | | | offset |
| offset_400k | 6 mV sigma max | 2.67 mV | | | | | offset |
| pm_ota | 55 deg min | 64.9 deg | 66.9 deg | 59.9 deg | 60.9 deg | 58.1 deg | stab |
| pm_cmfb | 55 deg min | 79.8 deg | 80.1 deg | 78.1 deg | 76.9 deg | 80.5 deg | stab |
| startup | 100 us max | 16.0 us | 22.4 us | 11.7 us | 15.2 us | 18.6 us | start |
| supply_current | 300 uA max | 288.2 uA | | | | | supply |
| model_f3db | 3 % max | | | | | | not built, pending |
| logic and flow rows | | | | | | | not built, pending |

The tuned VC1 from the same run is 1.128 V and 1.138 V (100 kHz and 400 kHz
ranges) at tt, 1.283 V and 1.325 V at ss_cold, 1.011 V and 1.014 V at ff_hot,
1.092 V and 1.096 V low and 1.251 V and 1.299 V high. The pm rows hold over
both ranges and VC1 = 0.9, 1.3 and 1.7 V. The same run's stab prints a loaded
GBW of 18.5 to 32.1 MHz for lpf_ota1 and 27.8 to 47.2 MHz for lpf_ota2 at the
locked corners, short of the plan's 40 MHz (listed in `signoff/pending`).

`signoff run signoff/lpf_rmos.toml` passes DRC, LVS and extraction of the drawn
lpf_rmos and catches its planted layout fault. Its scaling row is open with a
'tool:' reason, and `make scaling` stands in (0.126 %, 0.149 % and 0.103 % at
tt, ss_cold and ff_hot against 2 %, extracted).

## Tools and commands

The project needs the SKY130 PDK under `PDK_ROOT`, ngspice, xschem, Magic, Tcl 8.6
with tcllib, and `signoff`, the sign-off command installed on the design machines.
Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN
means that every failure is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | Netlists the xschem leaves into `build/xschem`, draws lpf_rmos into `build/layout` and extracts it into `build/extracted` |
| `make sim` | The main job: the `func` testbench at tt, printing the gain at f0/10, f0 and 4 f0 in both ranges |
| `make test` | The tcltest suite, `make scaling`, then `signoff run` on each configuration in `signoff/` |
| `make scaling` | The scaling row of lpf_rmos on its extracted layout at tt, ss_cold and ff_hot, with plain ngspice (signoff can't run that deck, see `signoff/pending`) |
| `make crossings` | tune, stab, start (10 us ramps) and thd (100 kHz range) at the five crossings of `signoff/crossings/lpf_crossings.toml`, outside CI |
| `make fit` | The composite's unit-pair fit at tt, ss_cold and ff_hot |
| `make op` | The replica's operating point at three corners and the OTA's at ss_cold |

`.ci/run` installs the Debian packages it uses, builds everything and runs
`make test`, then prints `signoff/pending`.

## Documents

- `doc/composite.rst`: the composite resistor, its fit and the replica
- `doc/design_review.rst`: faults found in the plan and the runs that cover them
- `doc/design_notes.rst`: design failures met on the way, with cause and fix
- `doc/layout.rst`: the lpf_rmos layout, its checks and its scaling figures
- `doc/crossings.rst`: each block's shortest testbench at the crossings of the specification's ranges
