.include lpf_core.spice

.subckt lpf INP INN OUTP OUTN VCM VC1 IBIAS RANGE VDD VDDIO VSS

* RANGE DECODE
* RANGE = 0 selects the 100 kHz network. Two inverters give SEL_HI the same delay class as SEL_LO.
xinv_lo RANGE VSS VSS VDDIO VDDIO sel_lo sky130_fd_sc_hd__inv_1
xinv_hi0 RANGE VSS VSS VDDIO VDDIO range_n sky130_fd_sc_hd__inv_1
xinv_hi1 range_n VSS VSS VDDIO VDDIO sel_hi sky130_fd_sc_hd__inv_1

xcore INP INN OUTP OUTN VCM VC1 IBIAS sel_lo sel_hi VDD VDDIO VSS lpf_core
.ends lpf
