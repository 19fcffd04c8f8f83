* Nevtik start-up

.subckt nevtik_startup VDDA VSSA PG NB

* weak pull-up, five 1/20 devices in series for tens of nA
XMU1 VDDA VSSA U1 VDDA sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU2 U1 VSSA U2 VDDA sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU3 U2 VSSA U3 VDDA sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4 U3 VSSA U4 VDDA sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU5 U4 VSSA KICK VDDA sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sense on NB, much stronger than the pull-up
XMS KICK NB VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* injector pulls PG low while the core is off
XMI PG KICK VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends nevtik_startup
