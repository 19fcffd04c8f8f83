* Nevtik integrator

.subckt nevtik_integrator VDDA VSSA IPTAT IREF PH PHB SEL VCAP

* I_REF mirror, input side
* Each side is two 20 um^2 units in series in strong inversion, for a ratio sigma near 0.2%.
* The wide cascode runs in weak inversion on the same gate, which leaves the units about 0.3 V
* of drain voltage. The output then holds its ratio within 0.1% from 0.45 V (ss) or 0.55 V (ff).
XMI1 IREF IREF INCAS VSSA sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMI2 INCAS IREF INMID VSSA sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI3 INMID IREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* I_REF mirror, output side
XMO1 SINK IREF OUTCAS VSSA sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMO2 OUTCAS IREF OUTMID VSSA sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMO3 OUTMID IREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Steer I_PTAT
* Wells stay on VDDA. A well on IPTAT forward-biases the VCAP drain during the low phase and leaks
* about 1% of the charge at 125 C.
XSP1 VCAP PHB IPTAT VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSP2 PTATDUMP PH IPTAT VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Dump level
* The IPTAT pin, and the generator's source node behind it, leave a charge per turn unless the
* pin ends the dump where it stood at the upper turn. That turn follows VDDA at 0.6 to 0.8 V/V,
* so the dump follows VDDA as well. XDF takes the whole I_PTAT one VSG above DGATE, in its own
* well to keep body effect out of that VSG. Its W of 2 um sets the dump at the upper turn at tt.
XDF VSSA DGATE PTATDUMP PTATDUMP sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Long and narrow, so that its VSG exceeds XDF's by about 0.4 V
XDG DGATE DGATE VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* DGATE bias, a quarter of I_REF
XDS1 DGATE IREF DS1 VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDS2 DS1 IREF DS2 VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDS3 DS2 IREF DS3 VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDS4 DS3 IREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* DGATE slope
* A chain in triode on VDDA, 6 to 7 Mohm, adds current that grows with the supply, so XDG's VSG
* grows too and the dump rises about 0.75 V/V. The I_REF copy alone made it rise 1 V/V, which
* overshot the trip point at 125 C. The chain alone left the dump too high at sf, -40 C.
XDR1 DGATE VDDA DR1 VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDR2 DR1 VDDA DR2 VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDR3 DR2 VDDA DR3 VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDR4 DR3 VDDA DR4 VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDR5 DR4 VDDA DR5 VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDR6 DR5 VDDA DR6 VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDR7 DR6 VDDA DR7 VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDR8 DR7 VDDA DR8 VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDR9 DR8 VDDA DR9 VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDR10 DR9 VDDA DR10 VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDR11 DR10 VDDA DR11 VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDR12 DR11 VDDA DR12 VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDR13 DR12 VDDA DR13 VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDR14 DR13 VDDA DR14 VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDR15 DR14 VDDA DR15 VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDR16 DR15 VDDA DR16 VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDR17 DR16 VDDA DR17 VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDR18 DR17 VDDA DR18 VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDR19 DR18 VDDA DR19 VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDR20 DR19 VDDA DR20 VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDR21 DR20 VDDA DR21 VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDR22 DR21 VDDA DR22 VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDR23 DR22 VDDA DR23 VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDR24 DR23 VDDA DR24 VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDR25 DR24 VDDA DR25 VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDR26 DR25 VDDA DR26 VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDR27 DR26 VDDA DR27 VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDR28 DR27 VDDA DR28 VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDR29 DR28 VDDA DR29 VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDR30 DR29 VDDA DR30 VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDR31 DR30 VDDA DR31 VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDR32 DR31 VDDA VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Steer the I_REF sink
* W of 2 um lets the switch take over from the dump within the PHB edge at ss
XSN1 VCAP PHB SINK VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN2 REFDUMP PH SINK VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Dump diode, 0.5 V at ss and 1.15 V at ff. Its error in charge per turn moves opposite to the
* nfet dump's across corners, so the two phases stay equal within about 1 fC at tt.
XDP REFDUMP REFDUMP VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* C, 6.5 pF in four units of 1.62 pF
XC1 VCAP VSSA sky130_fd_pr__cap_mim_m3_1 w=28.35 l=28.35
XC2 VCAP VSSA sky130_fd_pr__cap_mim_m3_1 w=28.35 l=28.35
XC3 VCAP VSSA sky130_fd_pr__cap_mim_m3_1 w=28.35 l=28.35
XC4 VCAP VSSA sky130_fd_pr__cap_mim_m3_1 w=28.35 l=28.35

* 3C, twelve equal units behind the gate
XC5 BIGCAP VSSA sky130_fd_pr__cap_mim_m3_1 w=28.35 l=28.35
XC6 BIGCAP VSSA sky130_fd_pr__cap_mim_m3_1 w=28.35 l=28.35
XC7 BIGCAP VSSA sky130_fd_pr__cap_mim_m3_1 w=28.35 l=28.35
XC8 BIGCAP VSSA sky130_fd_pr__cap_mim_m3_1 w=28.35 l=28.35
XC9 BIGCAP VSSA sky130_fd_pr__cap_mim_m3_1 w=28.35 l=28.35
XC10 BIGCAP VSSA sky130_fd_pr__cap_mim_m3_1 w=28.35 l=28.35
XC11 BIGCAP VSSA sky130_fd_pr__cap_mim_m3_1 w=28.35 l=28.35
XC12 BIGCAP VSSA sky130_fd_pr__cap_mim_m3_1 w=28.35 l=28.35
XC13 BIGCAP VSSA sky130_fd_pr__cap_mim_m3_1 w=28.35 l=28.35
XC14 BIGCAP VSSA sky130_fd_pr__cap_mim_m3_1 w=28.35 l=28.35
XC15 BIGCAP VSSA sky130_fd_pr__cap_mim_m3_1 w=28.35 l=28.35
XC16 BIGCAP VSSA sky130_fd_pr__cap_mim_m3_1 w=28.35 l=28.35

* Join 3C when SEL is high
* Its few kohm in series with 3C delay each turn by tens of ns and leave X alone
XTN VCAP SEL BIGCAP VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTP VCAP SELB BIGCAP VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Complement of SEL
XIN SELB SEL VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIP SELB SEL VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Wire loads
* VCAP runs about 150 um across the capacitor array and to the trigger
CW1 VCAP VSSA 20f
* About 100 um from the array to the gate
CW2 BIGCAP VSSA 10f
* About 20 um of local wire on each net
CW3 IPTAT VSSA 2f
CW4 IREF VSSA 2f
CW5 SINK VSSA 2f
CW6 PTATDUMP VSSA 1f
CW9 DGATE VSSA 1f
CW7 REFDUMP VSSA 1f
CW8 SELB VSSA 1f

.ends nevtik_integrator
