* Each integrator inverts from SA to OA, so the feedback from the output is crossed.
.include lpf_integrator.spice

.subckt lpf_core INP INN OUTP OUTN VCM VC1 IBIAS SEL_LO SEL_HI VDD VDDIO VSS

* BIAS AND REPLICA
xbias IBIAS ib1 ib2 irep VDD VSS lpf_bias
xvc2 irep vc2 VCM VDDIO VSS lpf_vc2

* INTEGRATOR 1, LOSSLESS
* Integrator 1 holds the DC balance of Rin against Rfb, so only OTA1's offset
* and gain reach the output at DC.
xrin INP INN s1a s1b VCM VC1 vc2 SEL_LO SEL_HI VSS lpf_rmos
xrfb OUTN OUTP s1a s1b VCM VC1 vc2 SEL_LO SEL_HI VSS lpf_rmos
xint1 s1a s1b o1a o1b VCM ib1 VDD VSS lpf_int1

* INTEGRATOR 2, LOSSY
xr12 o1a o1b s2a s2b VCM VC1 vc2 SEL_LO SEL_HI VSS lpf_rmos
xrq OUTP OUTN s2a s2b VCM VC1 vc2 SEL_LO SEL_HI VSS lpf_rmos
xint2 s2a s2b OUTP OUTN VCM ib2 VDD VSS lpf_int2

* ESTIMATED WIRE LOADS
cw_vc1 VC1 VSS 50f
cw_vc2 vc2 VSS 50f
.ends lpf_core
