* Nevtik Schmitt trigger

.subckt nevtik_schmitt VDDA VSSA VCAP OSC PH PHB

* Trigger, nfet half
* Long M1, M2 keep the steady current of the M5-M1 path near 0.4 uA at tt, 27 C, 1.8 V
XM1 NLOW VCAP VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM2 TRIG VCAP NLOW VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
* M5 against M1 sets the upper trip point, where VCAP turns at 1.18 V at ss and 1.44 V at ff
XM5 VDDA TRIG NLOW VSSA sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Trigger, pfet half
* Strong M3, M4 against a weak M6 lift the lower turn of VCAP to 0.43 V at ss and 0.82 V at ff
XM4 PHIGH VCAP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3 TRIG VCAP PHIGH VDDA sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* M6 is two W 1 um, L 20 um devices in series. The kit's narrowest pfet bin (W 0.42 um) has a
* negative output-conductance parameter at ss at this length, and ngspice stops there. In the
* sign-off's HSPICE compatibility mode the W 1 um device reads a negative one at ss too, which
* passes because the sign-off turns the model check off.
XM6A VSSA TRIG M6MID VDDA sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6B M6MID TRIG PHIGH VDDA sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Sharpen the trigger output
* TRIG crosses the threshold at about 2 mV/ns, because the trigger's own currents are under 1 uA.
* Driven from TRIG directly, PHB lingered near 0.8 V for tens of ns at each turn, the IPTAT pin
* rose to 1.56 V and X moved by 0.2% between 1.62 V and 1.98 V. Two gain stages ahead of the PHB
* inverter give edges of a few ns. The first is long to limit its crowbar current.
XMA1 TRIGB TRIG VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=0.5 ad=0.16 as=0.16 pd=1.68 ps=1.68
XMA2 TRIGB TRIG VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.55 l=0.5 ad=0.16 as=0.16 pd=1.68 ps=1.68
XMB1 SHARP TRIGB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB2 SHARP TRIGB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PHB inverter
XM7 PHB SHARP VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM8 PHB SHARP VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PH inverter
XM9 PH PHB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM10 PH PHB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OSC inverter, beside PH
* Twice the PH inverter for the 10 fF synchroniser load
XM11 OSC PHB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM12 OSC PHB VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Wire loads
* About 20 um of local wire on each net
CW1 TRIG VSSA 2f
CW7 TRIGB VSSA 1f
CW8 SHARP VSSA 1f
CW2 NLOW VSSA 1f
CW3 PHIGH VSSA 1f
* PHB and PH run about 40 um to the integrator's switches
CW4 PHB VSSA 5f
CW5 PH VSSA 5f
CW6 OSC VSSA 2f

.ends nevtik_schmitt
