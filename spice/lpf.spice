.include lpf_core.spice
.include ../build/logic/lpf_ctrl.spice

.subckt lpf INP INN OUTP OUTN VCM VC1 IBIAS RANGE CLK RST_N READY VDD VDDIO VSS

* CONTROL
* lpf_ctrl as routed by the stock flow, on the I/O supply
xctrl CLK RST_N RANGE sel_lo sel_hi READY VDDIO VSS lpf_ctrl

xcore INP INN OUTP OUTN VCM VC1 IBIAS sel_lo sel_hi VDD VDDIO VSS lpf_core
.ends lpf
