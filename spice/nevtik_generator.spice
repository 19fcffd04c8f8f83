* Nevtik delta-VBE generator

* PTAT source unit
* Three devices in series keep L inside the kit's 20 um bin.
.subckt nevtik_source_unit VDDA GATE OUT
XM1 N1 GATE VDDA VDDA sky130_fd_pr__pfet_01v8 w=13 l=15.3 ad=3.77 as=3.77 pd=26.58 ps=26.58
XM2 N2 GATE N1 VDDA sky130_fd_pr__pfet_01v8 w=13 l=15.3 ad=3.77 as=3.77 pd=26.58 ps=26.58
XM3 OUT GATE N2 VDDA sky130_fd_pr__pfet_01v8 w=13 l=15.3 ad=3.77 as=3.77 pd=26.58 ps=26.58
.ends nevtik_source_unit

* Clamp B load unit
.subckt nevtik_load_unit VDDA GATE OUT
XM1 N1 GATE VDDA VDDA sky130_fd_pr__pfet_01v8 w=36 l=14 ad=10.44 as=10.44 pd=72.58 ps=72.58
XM2 OUT GATE N1 VDDA sky130_fd_pr__pfet_01v8 w=36 l=14 ad=10.44 as=10.44 pd=72.58 ps=72.58
.ends nevtik_load_unit

* Clamp amplifiers
* Each equalises INP and INN. OUT falls when INP rises above INN. Each input
* device is four in series, 1024 um^2 in all, which keeps the offset near
* 0.17 mV.

* Clamp A, between VE1 and VR1
* A folded cascode. Pfet sources near VDDA feed the pair's drains, so the pair
* keeps about 1.1 V across it wherever PG has to sit, and PG is the one
* high-impedance node, loaded by the source gates.
.subckt nevtik_clamp_a VDDA VSSA INP INN OUT TAIL PC NB

* input pair, nfet_01v8_lvt in weak inversion
* W/L of 1 keeps VGS low enough that tail A stays out of deep triode at 125 C,
* where VE1 falls to 0.49 V. Twice the area would take the pair from 0.26 mV to
* 0.18 mV of offset, but its gate capacitance on VR1 cut loop A's margin to
* 41 degrees at ss, -40 C.
XMI1A FOLDP INP I1A VSSA sky130_fd_pr__nfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMI1B I1A INP I1B VSSA sky130_fd_pr__nfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMI1C I1B INP I1C VSSA sky130_fd_pr__nfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMI1D I1C INP TAIL VSSA sky130_fd_pr__nfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMI2A FOLDN INN I2A VSSA sky130_fd_pr__nfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMI2B I2A INN I2B VSSA sky130_fd_pr__nfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMI2C I2B INN I2C VSSA sky130_fd_pr__nfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMI2D I2C INN TAIL VSSA sky130_fd_pr__nfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58

* folding sources
* Four PTAT source units a side carry 1 uA against the pair's 0.75 uA at tt.
* The eight together exceed tail A's six units, so one fold node always keeps
* current for its cascode, however the pair is steered. Their gm is 0.7 of the
* pair's, so they keep the sources' own size.
XMF1A VDDA FOLDGATE FOLDP nevtik_source_unit
XMF1B VDDA FOLDGATE FOLDP nevtik_source_unit
XMF1C VDDA FOLDGATE FOLDP nevtik_source_unit
XMF1D VDDA FOLDGATE FOLDP nevtik_source_unit
XMF2A VDDA FOLDGATE FOLDN nevtik_source_unit
XMF2B VDDA FOLDGATE FOLDN nevtik_source_unit
XMF2C VDDA FOLDGATE FOLDN nevtik_source_unit
XMF2D VDDA FOLDGATE FOLDN nevtik_source_unit

* folding bias, one unit on one NB sink
XMFB VDDA FOLDGATE FOLDGATE nevtik_source_unit
XMFS FOLDGATE NB VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* fold kick
* FOLDGATE carries 34 pF and one sink unit pulls it down, while NB turns the
* tail on within a microsecond of the start-up kick. Without help the pair
* drags both fold nodes to the tail, PG loses its pull-up and the core runs at
* four times its current for 35 us at ss, -40 C. XMHS turns XMHP on while FOLDP
* is a threshold below VDDA. In operation FOLDP sits 0.25 V below VDDA and both
* are off.
XMHS KICKFOLD FOLDP VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHR KICKFOLD NB VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMHP FOLDGATE KICKFOLD VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pfet cascodes
* At a quarter of the core cascodes' width and current they leave the folding
* sources the core sources' 0.23 V at ss, -40 C.
XMCP OUT PC FOLDP VDDA sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMCN DIODE PC FOLDN VDDA sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* nmos mirror, wide-swing cascoded
* The output side swings 0.36 V with VDDA and the diode side does not, so the
* bottoms sit below cascodes. Each bottom is three strings of four units (W/L
* 3/16), whose gm at a third of the pair's current is a quarter of the pair's,
* which keeps the mirror's share of the offset near 0.1 mV.
XMBOA1 BOA1 DIODE VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBOA2 BOA2 DIODE BOA1 VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBOA3 BOA3 DIODE BOA2 VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBOA4 CASO DIODE BOA3 VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBOB1 BOB1 DIODE VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBOB2 BOB2 DIODE BOB1 VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBOB3 BOB3 DIODE BOB2 VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBOB4 CASO DIODE BOB3 VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBOC1 BOC1 DIODE VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBOC2 BOC2 DIODE BOC1 VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBOC3 BOC3 DIODE BOC2 VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBOC4 CASO DIODE BOC3 VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNO1 OUT NCAS CASO VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNO2 OUT NCAS CASO VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBDA1 BDA1 DIODE VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBDA2 BDA2 DIODE BDA1 VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBDA3 BDA3 DIODE BDA2 VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBDA4 CASD DIODE BDA3 VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBDB1 BDB1 DIODE VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBDB2 BDB2 DIODE BDB1 VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBDB3 BDB3 DIODE BDB2 VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBDB4 CASD DIODE BDB3 VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBDC1 BDC1 DIODE VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBDC2 BDC2 DIODE BDC1 VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBDC3 BDC3 DIODE BDC2 VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBDC4 CASD DIODE BDC3 VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMND1 DIODE NCAS CASD VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMND2 DIODE NCAS CASD VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* mirror cascode bias
* Twelve units in series (W/L 1/48) on one source unit hold the bottoms 0.2 V
* above VSSA at -40 C and 0.3 V at 125 C. That leaves the output cascode 0.1 V
* at sf, 1.62 V, -40 C, where PG sits 0.30 V above VSSA.
XMCB VDDA FOLDGATE NCAS nevtik_source_unit
XMNC1 NC1 NCAS VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNC2 NC2 NCAS NC1 VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNC3 NC3 NCAS NC2 VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNC4 NC4 NCAS NC3 VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNC5 NC5 NCAS NC4 VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNC6 NC6 NCAS NC5 VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNC7 NC7 NCAS NC6 VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNC8 NC8 NCAS NC7 VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNC9 NC9 NCAS NC8 VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNC10 NC10 NCAS NC9 VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNC11 NC11 NCAS NC10 VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNC12 NCAS NCAS NC11 VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends nevtik_clamp_a

* Clamp B, between VE1 and VR2
.subckt nevtik_clamp_b VDDA VSSA INP INN OUT TAIL

* input pair, nfet_01v8_lvt in weak inversion
* W/L of 1/4 keeps loop B's gain, and with it its phase margin, where it was.
XMI1A OUT INP I1A VSSA sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMI1B I1A INP I1B VSSA sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMI1C I1B INP I1C VSSA sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMI1D I1C INP TAIL VSSA sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMI2A DIODE INN I2A VSSA sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMI2B I2A INN I2B VSSA sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMI2C I2B INN I2C VSSA sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMI2D I2C INN TAIL VSSA sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58

* loads
* Two w=36 l=14 devices in series give each load 1008 um^2 and a sigma(VT)
* of 0.18 mV.
XML1 VDDA DIODE OUT nevtik_load_unit
XML2 VDDA DIODE DIODE nevtik_load_unit

.ends nevtik_clamp_b


* Core
* The clamps close the two loops from outside, so a bench can open either one.
.subckt nevtik_generator_core VDDA VSSA PG PG2 NB IPTAT IREF VE1 VR1 VR2 TAILA TAILB PC

* Q1 one unit, Q2 eight units
XQ1 VSSA VSSA VE1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2A VSSA VSSA VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2B VSSA VSSA VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2C VSSA VSSA VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2D VSSA VSSA VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2E VSSA VSSA VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2F VSSA VSSA VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2G VSSA VSSA VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2H VSSA VSSA VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40

* R1 and R2, same res_high_po width so gamma holds over process
* R2 carries four times the current that IREF takes from it, which puts the
* pole of VR2 and the clamp's input capacitance above loop B's crossover.
* R2's length makes X straightest over -40 to 125 C in the typical sweep of the
* whole circuit, because the kit's pnp bows VBE1 more than the ideal equation.
* Both are equal 41 um segments, interleaved in one row so that their ratio
* holds under a gradient. R2 is 47 segments, not 47.07, because a shorter piece
* would carry a whole contact head and break the ratio of identical units.
XR1_1 VR1 R1_1 VSSA sky130_fd_pr__res_high_po w=1 l=41
XR1_2 R1_1 R1_2 VSSA sky130_fd_pr__res_high_po w=1 l=41
XR1_3 R1_2 R1_3 VSSA sky130_fd_pr__res_high_po w=1 l=41
XR1_4 R1_3 VE2 VSSA sky130_fd_pr__res_high_po w=1 l=41
XR2_1 VR2 R2_1 VSSA sky130_fd_pr__res_high_po w=1 l=41
XR2_2 R2_1 R2_2 VSSA sky130_fd_pr__res_high_po w=1 l=41
XR2_3 R2_2 R2_3 VSSA sky130_fd_pr__res_high_po w=1 l=41
XR2_4 R2_3 R2_4 VSSA sky130_fd_pr__res_high_po w=1 l=41
XR2_5 R2_4 R2_5 VSSA sky130_fd_pr__res_high_po w=1 l=41
XR2_6 R2_5 R2_6 VSSA sky130_fd_pr__res_high_po w=1 l=41
XR2_7 R2_6 R2_7 VSSA sky130_fd_pr__res_high_po w=1 l=41
XR2_8 R2_7 R2_8 VSSA sky130_fd_pr__res_high_po w=1 l=41
XR2_9 R2_8 R2_9 VSSA sky130_fd_pr__res_high_po w=1 l=41
XR2_10 R2_9 R2_10 VSSA sky130_fd_pr__res_high_po w=1 l=41
XR2_11 R2_10 R2_11 VSSA sky130_fd_pr__res_high_po w=1 l=41
XR2_12 R2_11 R2_12 VSSA sky130_fd_pr__res_high_po w=1 l=41
XR2_13 R2_12 R2_13 VSSA sky130_fd_pr__res_high_po w=1 l=41
XR2_14 R2_13 R2_14 VSSA sky130_fd_pr__res_high_po w=1 l=41
XR2_15 R2_14 R2_15 VSSA sky130_fd_pr__res_high_po w=1 l=41
XR2_16 R2_15 R2_16 VSSA sky130_fd_pr__res_high_po w=1 l=41
XR2_17 R2_16 R2_17 VSSA sky130_fd_pr__res_high_po w=1 l=41
XR2_18 R2_17 R2_18 VSSA sky130_fd_pr__res_high_po w=1 l=41
XR2_19 R2_18 R2_19 VSSA sky130_fd_pr__res_high_po w=1 l=41
XR2_20 R2_19 R2_20 VSSA sky130_fd_pr__res_high_po w=1 l=41
XR2_21 R2_20 R2_21 VSSA sky130_fd_pr__res_high_po w=1 l=41
XR2_22 R2_21 R2_22 VSSA sky130_fd_pr__res_high_po w=1 l=41
XR2_23 R2_22 R2_23 VSSA sky130_fd_pr__res_high_po w=1 l=41
XR2_24 R2_23 R2_24 VSSA sky130_fd_pr__res_high_po w=1 l=41
XR2_25 R2_24 R2_25 VSSA sky130_fd_pr__res_high_po w=1 l=41
XR2_26 R2_25 R2_26 VSSA sky130_fd_pr__res_high_po w=1 l=41
XR2_27 R2_26 R2_27 VSSA sky130_fd_pr__res_high_po w=1 l=41
XR2_28 R2_27 R2_28 VSSA sky130_fd_pr__res_high_po w=1 l=41
XR2_29 R2_28 R2_29 VSSA sky130_fd_pr__res_high_po w=1 l=41
XR2_30 R2_29 R2_30 VSSA sky130_fd_pr__res_high_po w=1 l=41
XR2_31 R2_30 R2_31 VSSA sky130_fd_pr__res_high_po w=1 l=41
XR2_32 R2_31 R2_32 VSSA sky130_fd_pr__res_high_po w=1 l=41
XR2_33 R2_32 R2_33 VSSA sky130_fd_pr__res_high_po w=1 l=41
XR2_34 R2_33 R2_34 VSSA sky130_fd_pr__res_high_po w=1 l=41
XR2_35 R2_34 R2_35 VSSA sky130_fd_pr__res_high_po w=1 l=41
XR2_36 R2_35 R2_36 VSSA sky130_fd_pr__res_high_po w=1 l=41
XR2_37 R2_36 R2_37 VSSA sky130_fd_pr__res_high_po w=1 l=41
XR2_38 R2_37 R2_38 VSSA sky130_fd_pr__res_high_po w=1 l=41
XR2_39 R2_38 R2_39 VSSA sky130_fd_pr__res_high_po w=1 l=41
XR2_40 R2_39 R2_40 VSSA sky130_fd_pr__res_high_po w=1 l=41
XR2_41 R2_40 R2_41 VSSA sky130_fd_pr__res_high_po w=1 l=41
XR2_42 R2_41 R2_42 VSSA sky130_fd_pr__res_high_po w=1 l=41
XR2_43 R2_42 R2_43 VSSA sky130_fd_pr__res_high_po w=1 l=41
XR2_44 R2_43 R2_44 VSSA sky130_fd_pr__res_high_po w=1 l=41
XR2_45 R2_44 R2_45 VSSA sky130_fd_pr__res_high_po w=1 l=41
XR2_46 R2_45 R2_46 VSSA sky130_fd_pr__res_high_po w=1 l=41
XR2_47 R2_46 VSSA VSSA sky130_fd_pr__res_high_po w=1 l=41

* PTAT sources
* Each unit (W/L 0.28, 597 um^2) runs at 0.25 uA in moderate inversion, with
* gm/I near 10 /V at tt. Its sigma(VT) of 0.24 mV is 0.23% of current. Units
* are repeated instances, never m=, so that each draws its own mismatch.
* Each core branch runs at 1 uA, twice IPTAT, to halve the emitter
* resistance that sets loop A's second pole.

* branch 1
XMP1A VDDA PG S1 nevtik_source_unit
XMP1B VDDA PG S1 nevtik_source_unit
XMP1C VDDA PG S1 nevtik_source_unit
XMP1D VDDA PG S1 nevtik_source_unit
XMC1 VE1 PC S1 VDDA sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* branch 2
XMP2A VDDA PG S2 nevtik_source_unit
XMP2B VDDA PG S2 nevtik_source_unit
XMP2C VDDA PG S2 nevtik_source_unit
XMP2D VDDA PG S2 nevtik_source_unit
XMC2 VR1 PC S2 VDDA sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* IPTAT output
XMP3A VDDA PG S3 nevtik_source_unit
XMP3B VDDA PG S3 nevtik_source_unit
* The IPTAT pin swings between the dump and VCAP at every turn, and its capacitance times the
* swing is a charge error that follows the trip points and so the supply. The cascode is a
* quarter of the others' width, which takes about 11 fF off the pin for about 50 mV more VSG.
XMC3 IPTAT PC S3 VDDA sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* half PTAT copy into IREF
XMP4A VDDA PG S4 nevtik_source_unit
XMC4 IREF PC S4 VDDA sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* NB, the bias of every nfet tail
* Left without a cascode on purpose: PC itself needs NB, so a cascode here
* would hold the whole core off. One w=4 l=18 device carries about a unit's
* current, as its mismatch only moves the tails.
XMP5 NB PG VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=18 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNB NB NB VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* clamp tails
* Tail A is six times NB, so that loop A crosses over near 35 kHz at tt
* against the 37 pF of source gates on PG and keeps about 59 degrees at
* ss, -40 C (stability bench, schematic). Tail B is a third of that. Both are written as the w=2 fingers
* that the layout draws, NB's own width: the kit's models depend on each
* device's own width, and a single w=12 device drew more tail current than
* its six drawn fingers (doc/notes/generator-tail-fingers.md).
XMTA1 TAILA NB VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTA2 TAILA NB VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTA3 TAILA NB VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTA4 TAILA NB VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTA5 TAILA NB VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTA6 TAILA NB VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTB1 TAILB NB VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTB2 TAILB NB VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cascode bias
* W/L of 1/15 at 0.25 uA leaves about 0.29 V across each source below its cascode
* at tt and 0.23 V at ss, -40 C, above the stacks' saturation voltage.
XMPB PC PC VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNPC PC NB VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VBE/R2 source and its quarter copy into IREF
* Units are one w=7 l=14 device (W/L 0.5, 98 um^2) at about 0.15 uA. Larger units
* would match better, but their gate capacitance on PG2 slows clamp B's slew at
* power-up, which the start-up limit cannot afford at ss, -40 C.
XMR1A SR1 PG2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=7 l=14 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMR1B SR1 PG2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=7 l=14 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMR1C SR1 PG2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=7 l=14 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMR1D SR1 PG2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=7 l=14 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMR1E SR1 PG2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=7 l=14 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMR1F SR1 PG2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=7 l=14 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMR1G SR1 PG2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=7 l=14 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMR1H SR1 PG2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=7 l=14 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMRC1 VR2 PC SR1 VDDA sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMR2A SR2 PG2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=7 l=14 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMR2B SR2 PG2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=7 l=14 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMRC2 IREF PC SR2 VDDA sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* loop A compensation
* No capacitor is placed, as the source gates on PG set the dominant pole.

* loop B compensation
* R2 and the clamp's big input devices put a pole near 20 kHz on VR2, so a
* capacitor on PG2 alone cannot win. A Miller capacitor across the source
* splits the poles, and RZ of about 1/gm of the source cancels its right
* half-plane zero. The capacitor follows tail B's current, which keeps loop B's
* crossover near 100 kHz at tt.
XCM PG2 NZ sky130_fd_pr__cap_mim_m3_1 w=63 l=63

* power-up hold for loop B
* The Miller capacitor alone would hold PG2 near VR2, at 0 V, while VDDA
* ramps. The R2 source would then turn fully on and charge VR2 far past
* VBE1, and that charge leaves only through R2. This capacitor to VDDA keeps
* PG2 near mid-supply, below the source's threshold, until clamp B runs.
XCH VDDA PG2 sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* RZ, a serpentine of the same segments
XRZ_1 NZ RZ_1 VSSA sky130_fd_pr__res_high_po w=1 l=41
XRZ_2 RZ_1 RZ_2 VSSA sky130_fd_pr__res_high_po w=1 l=41
XRZ_3 RZ_2 RZ_3 VSSA sky130_fd_pr__res_high_po w=1 l=41
XRZ_4 RZ_3 RZ_4 VSSA sky130_fd_pr__res_high_po w=1 l=41
XRZ_5 RZ_4 RZ_5 VSSA sky130_fd_pr__res_high_po w=1 l=41
XRZ_6 RZ_5 RZ_6 VSSA sky130_fd_pr__res_high_po w=1 l=41
XRZ_7 RZ_6 RZ_7 VSSA sky130_fd_pr__res_high_po w=1 l=41
XRZ_8 RZ_7 RZ_8 VSSA sky130_fd_pr__res_high_po w=1 l=41
XRZ_9 RZ_8 RZ_9 VSSA sky130_fd_pr__res_high_po w=1 l=41
XRZ_10 RZ_9 RZ_10 VSSA sky130_fd_pr__res_high_po w=1 l=41
XRZ_11 RZ_10 RZ_11 VSSA sky130_fd_pr__res_high_po w=1 l=41
XRZ_12 RZ_11 RZ_12 VSSA sky130_fd_pr__res_high_po w=1 l=41
XRZ_13 RZ_12 RZ_13 VSSA sky130_fd_pr__res_high_po w=1 l=41
XRZ_14 RZ_13 RZ_14 VSSA sky130_fd_pr__res_high_po w=1 l=41
XRZ_15 RZ_14 RZ_15 VSSA sky130_fd_pr__res_high_po w=1 l=41
XRZ_16 RZ_15 RZ_16 VSSA sky130_fd_pr__res_high_po w=1 l=41
XRZ_17 RZ_16 RZ_17 VSSA sky130_fd_pr__res_high_po w=1 l=41
XRZ_18 RZ_17 RZ_18 VSSA sky130_fd_pr__res_high_po w=1 l=41
XRZ_19 RZ_18 RZ_19 VSSA sky130_fd_pr__res_high_po w=1 l=41
XRZ_20 RZ_19 RZ_20 VSSA sky130_fd_pr__res_high_po w=1 l=41
XRZ_21 RZ_20 RZ_21 VSSA sky130_fd_pr__res_high_po w=1 l=41
XRZ_22 RZ_21 RZ_22 VSSA sky130_fd_pr__res_high_po w=1 l=41
XRZ_23 RZ_22 RZ_23 VSSA sky130_fd_pr__res_high_po w=1 l=41
XRZ_24 RZ_23 RZ_24 VSSA sky130_fd_pr__res_high_po w=1 l=41
XRZ_25 RZ_24 RZ_25 VSSA sky130_fd_pr__res_high_po w=1 l=41
XRZ_26 RZ_25 RZ_26 VSSA sky130_fd_pr__res_high_po w=1 l=41
XRZ_27 RZ_26 RZ_27 VSSA sky130_fd_pr__res_high_po w=1 l=41
XRZ_28 RZ_27 RZ_28 VSSA sky130_fd_pr__res_high_po w=1 l=41
XRZ_29 RZ_28 RZ_29 VSSA sky130_fd_pr__res_high_po w=1 l=41
XRZ_30 RZ_29 VR2 VSSA sky130_fd_pr__res_high_po w=1 l=41

.ends nevtik_generator_core


.subckt nevtik_generator VDDA VSSA PG NB IPTAT IREF
XCORE VDDA VSSA PG PG2 NB IPTAT IREF VE1 VR1 VR2 TAILA TAILB PC nevtik_generator_core
XCLA VDDA VSSA VE1 VR1 PG TAILA PC NB nevtik_clamp_a
XCLB VDDA VSSA VE1 VR2 PG2 TAILB nevtik_clamp_b
.ends nevtik_generator
