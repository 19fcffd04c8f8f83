# Layout of the generator and start-up

The generator and the start-up are drawn by `layout/nevtik_core.py`, a klayout.db script that writes `build/layout/nevtik_generator.gds` and `build/layout/nevtik_startup.gds`. `layout/devices.py` draws every MOS, contact, via, wire, tap and port label, `layout/passives.py` the kit's pnp array, the res_high_po segments and the MIM capacitors, `layout/rows.py` the rows of units with their tap rails and wiring channels, and `layout/frame.py` the supply rings and the pins. The cells place those pieces in fixed orders and draw each wire by hand between named points, so there is no router, no lane packer and no generator library (the kit's KLayout PCell library lacks its Python modules on this machine). The kit's pnp cell is read from the kit's GDS at build time and is never copied into the tree.

## Devices

A MOS is drawn with vertical poly gates across a horizontal diffusion. Its `w` is the total width, split evenly over the fingers, and `series` puts several gates of one net on each finger with no contact between them, which draws a chain of series devices in the length of one. Magic extracts exactly the drawn `w` and `l`, each finger as its own device, and netgen merges the parallel fingers, so a schematic device of `w=40` drawn as four fingers matches.

| Item | Value (µm) |
|---|---|
| Source or drain region at an end | 0.30 |
| Contacted region between fingers | 0.31 |
| Uncontacted gap between series gates | 0.25 |
| Source and drain met1 strips | 0.26 wide |
| Gate strap centre from the diffusion edge | 0.415 |
| Implant, lvtn and n-well beyond the diffusion | 0.125, 0.18, 0.25 |

Ports are met2 boxes with a pin shape and text on the pin layer (69/16, which Magic takes as a port) and text on the label layer (69/5).

## Rows, rails and channels

Every MOS block is one or more rows of units between tap rails, n-taps under pfet rows and p-taps under nfet rows. A rail is a contacted tap strip 0.41 µm wide under a 0.5 µm met1 rail, contacted every 0.36 µm, and the met1 runs on to the supply ring at the block's far side. Each row has a source and drain channel below it and a gate channel above it. Sources, drains and gates leave on met1 stubs, a stub of the rail's net drops onto the rail, and every other stub lands with a via on a met2 lane. The lanes of each channel are listed by hand in `generator.py`, track by track from the units outward, and a lane either stays inside the block, runs to the spine side or runs to the far side. A lane of the rail's net with no pins is a shield tied to the rail at both ends. Two lanes of one track that would touch stop the build.

The rows keep every diffusion within 15 µm of a contacted tap, as Magic's LU.2 and LU.3 want, because no unit is taller than 18 µm and each has a rail above and below it.

## Rings and pins

Each cell has a VDDA ring inside a VSSA ring. Both are 1.6 µm wide on met1 and met2, stitched with vias every micrometre, with 1.0 µm between them. The VDDA ring lies 2.0 µm outside the cell's contents, and the VSSA ring carries a contacted substrate tap 0.6 µm wide along its centre. A wire that crosses a ring on one layer cuts that layer 0.3 µm around it, and the other layer carries the ring past the cut. A p-tap rail reaches the VSSA ring on met1 through a cut in the VDDA ring's met1, and a pin wire crosses both rings on met2. Cuts closer than 1.2 µm merge, so that no floating island of ring metal is left between them.

Pins sit in the 2.5 µm margin between the VSSA ring and the cell boundary. A signal pin is a met2 box 1.0 µm wide and 2.0 µm deep at the boundary, and a supply pin is 3.0 µm wide.

## Start-up

The five pull-up pfets (w=1, l=20) are stacked as five rows in one n-well and snake from VDDA to KICK through met2 links at alternating ends. Their gates join on one met1 spine that runs up to the VSSA tap above the well. N-well ties flank the rows, and each is strapped to the VDDA ring on met1 at two heights. The sense nfet (w=2, l=2) and the injector (w=1, l=8) sit above the VSSA tap with their gates on top, and their sources drop onto the tap, which is strapped to the VSSA ring on both sides. KICK runs on met2 from the last pull-up row along the tap to the sense drain and up to the injector's gate. The cell measures 40.90 µm × 32.40 µm (1,325 µm²).

![Start-up layout](../layout_startup.png)

Every pin is on the top edge, which faces the generator. Positions are from the cell's lower left corner.

| Port | Pin | Position |
|---|---|---|
| PG | met2, 1.0 µm | x = 11.3 µm, from the injector drain |
| VSSA | met2, 3.0 µm | x = 16.7 µm, from the VSSA ring |
| VDDA | met2, 3.0 µm | x = 21.2 µm, from the VDDA ring |
| NB | met2, 1.0 µm | x = 25.5 µm, from the sense gate |

## Generator

The generator is built around a vertical spine of met1 trunks, 1.0 µm apart. The PTAT source column stands left of the spine, mirrored so that its exits face the spine, and the IPTAT and IREF cascodes stand above it at the column's far side, next to their pins. To the right, from the bottom up, are the NB mirror row, the bias row, clamp A's folding sources, clamp A's nmos mirror, clamp A's input pair, the pnp array beside the R1 and R2 row, clamp B's input pair and loads, the R2 source row with its cascode MRC1, and at the top RZ beside the Miller capacitor with the hold capacitor beyond. Loop A's blocks therefore sit below the pnp and resistor row and loop B's above it. The cell measures 289.41 µm × 375.87 µm (108,781 µm²).

Clamp A is a folded cascode, and its devices are placed as follows.

| Devices | Where |
|---|---|
| XMF1A-D, XMF2A-D (folding sources), XMFB (folding bias), XMCB (cascode bias source) | their own pfet block of source units, four rows of three |
| XMCP, XMCN (pfet cascodes) | the bias row after MP5, each drawn as two w=5 halves |
| XMHS (kick sense) | the far end of the bias row |
| XMFS (fold sink), XMHR, XMHP (fold kick) | the far end of the NB mirror row, after its dummy |
| XMBOA1 to XMBOC4, XMBDA1 to XMBDC4, XMNO1-2, XMND1-2 (nmos mirror) | two rows of w=2 l=8 units in their own nfet block |
| XMNC1-12 (mirror cascode bias) | a row of twelve w=2 l=8 units below the mirror rows, in the same block |
| XMI1A to XMI2D (input pair) | the pair block, as before, with FOLDP and FOLDN as the drains of its two sides |

![Generator layout](../layout_generator.png)

The picture is drawn by `$PYTHON_EXE tools/layout_png.py build/layout/nevtik_generator.gds doc/layout_generator.png`.

| Group | Arrangement |
|---|---|
| Q1, Q2 | 5 × 5 array of the kit's pnp cell, Q1 at the centre, the eight Q2 units around it, 16 dummies around them with emitter and base tied to the collector on li1 |
| PTAT source units | one column in the order D S1 S2 S3 S2 S1 S4 S1 S2 S3 S2 S1 D |
| NB mirror | one row of w=2 l=8 units in the order D TA TB TA TA NB PC TA TA TB TA D, then FS HR HP |
| Clamp A folding sources | rows F1 D F2, F2 FB F1, F1 CB F2 and F2 D F1 from the bottom up, each between two end dummies |
| Clamp A cascodes | D CP CN CN CP D |
| Clamp A mirror | D, twice BO BD BD BO BO BD BD BO, D in the lower row, and D BO BD BD BO NO ND ND NO BO BD BD BO D centred above it |
| Clamp B loads | D ML1 ML2 ML2 ML1 D, the two series devices of each load unit apart |
| Clamp input pairs | D 1 2 2 1 1 2 2 1 D over the four series devices of each side |
| R2 source and its copy | MRC1, then D SR1 SR1 SR2 SR1 SR1 SR1 SR1 SR2 SR1 SR1 D |
| R1, R2 | 51 equal segments in one row between two dummies, R1 at positions 6, 19, 31 and 44 |
| RZ | 30 of the same segments between two dummies, beside the Miller capacitor |

Dummies are shorted (pfets to VDDA, nfets, pnp units and resistor segments to VSSA). The folding sources are the same source unit as the PTAT column (three w=13 l=15.3 gates in series on one finger), and F1 (FOLDP) and F2 (FOLDN) share one centroid with the bias pair FB and CB in both directions, with each of them once in every row and alternating in each outer column. The two dummies at the array's centre column have three fingers of w=13 and l=15.26, because a finger of the source unit's length would make them 0.12 µm wider than a unit and take the column off its pitch. The end dummies are single w=13 l=15.3 gates. In the mirror, BO and BD are the bottom units of the output side (to CASO) and the diode side (to CASD), and each group of four consecutive BO or BD units in a row is one string of four in series, joined on lanes in the row's own channel. The lower row holds strings A and B of both sides and the upper row string C with the four cascodes, so both sides have eight units in the lower row and four in the upper, and the upper row is centred above the lower. Tail A, tail B and the NB and PC pair share one centroid in the NB mirror, and NB and PC each sit half a unit pitch (4.9 µm) from it, because a single row cannot put two single units on one point. FS, HR and HP stand outside that group. R1, R2 and RZ are res_high_po segments of w=1 and l=41, 4, 47 and 30 of them. R2 would need 47.07 segments, and the 3 µm remainder is left out, because a short segment carries a whole contact head (about 300 Ω) and would break the ratio of identical units. R2/R1 is then 47/4 = 11.750 at every corner and temperature, 0.51% above the 11.691 of the single-piece schematic in an ngspice operating point of the kit's model at tt.

Every pnp unit carries the same emitter stack, 25 vias on the kit's met1 pad under a met2 pad. Each Q2 unit leaves on a 0.8 µm met2 arm to a met2 ring in the channels around the centre, and Q1 leaves on an arm of the same width and length to the channel above it, where its exit climbs to met3 and crosses the ring on its way out. The collector rings are strapped on met1 along every channel, the four outer sides included, and the outer straps reach the VSSA rails above and below the array. No wire crosses a resistor body. The lanes of the R1 and R2 row and of RZ run in the channels beyond the heads, and PG2 passes above RZ's heads to the spine. Only each head's own contact reaches 0.08 µm into the body, as in the kit's segment.

The spine's slots are fixed in this order from the source column outward. A slot may carry two nets at heights that do not overlap.

| Slot | Net | Slot | Net |
|---|---|---|---|
| 0 | S3 | 12 | TAILA |
| 1 | S4 | 13 | FOLDP |
| 2 | S1 | 14 | FOLDN |
| 3 | S2 | 15 | CASO |
| 4 | SR2 | 16 | CASD |
| 5 | PC | 17 | NCAS |
| 6 | PG | 18 | FOLDGATE |
| 7 | VSSA | 19 | KICKFOLD |
| 8 | VE1 | 20 | VSSA |
| 9 | VR1 below the R1 and R2 row, VR2 above it | 21 | TAILB |
| 10 | VSSA | 22 | NB below, PG2 above |
| 11 | DIODE_A below, DIODE_B above | | |

The VSSA slots are tied to every p-tap rail of the right side, so they shield loop A's trunks from loop B's. Clamp A's new nets (FOLDP, FOLDN, CASO, CASD, NCAS, FOLDGATE and KICKFOLD) take the slots between TAILA and the VSSA slot before TAILB, and their trunks end below the pnp and resistor row. FOLDP and FOLDN take adjacent slots, and so do CASO and CASD. VE1 sits between a VSSA slot and the VR1 and VR2 slot, which has a VSSA slot on its other side, so each clamp's two inputs run side by side between the same shields. In the channels the same holds. Both clamp pairs have a VSSA shield, VE1 and their other input in that order in their gate channels, and MC1 and MC2 have a shield, VE1, VR1 and a shield below them, each of those lanes over the row's whole length. In the NB mirror row FOLDGATE and KICKFOLD run on TAILA's side of the VSSA shield that separates TAILA from TAILB. FOLDP and FOLDN run on adjacent tracks in every channel that carries both. VR2 lies between SR1 and SR2 in the R2 source row and nowhere beside a VDDA rail. A lane from the right that runs to a slot of the source column's nets must not meet the column's own lanes at the same height, and the script stops with an error if a change of height makes two of them touch.

The ports of the generator face the cells they connect to. PG, NB and the supplies are on the bottom edge, which faces the start-up, and IPTAT and IREF are on the left edge, which faces the integrator. IPTAT and IREF run from the cascode drains to their pins between three VSSA shields 1.4 µm apart, which continue across both rings and through the margin to the boundary.

| Port | Edge | Pin | Position |
|---|---|---|---|
| VSSA | bottom | met2, 3.0 µm | x = 18.9 µm |
| VDDA | bottom | met2, 3.0 µm | x = 26.9 µm |
| PG | bottom | met2, 1.0 µm | x = 65.8 µm, the foot of its trunk |
| NB | bottom | met2, 1.0 µm | x = 81.8 µm, the foot of its trunk |
| IPTAT | left | met2, 1.0 µm | y = 226.7 µm |
| IREF | left | met2, 1.0 µm | y = 223.9 µm |

Positions are from the cell's lower left corner. The inner nets that benches probe carry text on the label layer only (68/5 on a trunk, 69/5 on a lane), so they stay nets and never become ports.

In `generator.py` a `Clamp` holds each clamp's inputs, tail, the drains of its pair's two sides and the pair's size. Clamp A's other devices are drawn by `fold_block` and `mirror_block` in the orders `FOLD_ORDER` and `MIRROR_ORDER`, and by `bias_block` and `nb_block`, and clamp B keeps `load_block`. The free band and the room at the end of the NB mirror row that the previous drawing left for clamp A are used up, and the bias row has about 120 µm free at its far end.

The kit's fill generator honours a keep-out on each layer. The script draws the met4 and met5 keep-outs (112/4 and 117/4) over the pnp array, the R1 and R2 row, the source column, the NB mirror, clamp A's folding sources, cascodes and mirror, the clamp pairs, clamp B's loads and the R2 source row, and the extraction with them is the same to the last element as without them. The other layers' keep-outs cannot be drawn in this flow. Magic reads the FOM and poly ones (22/24, 33/24) as active obstructions and extracts no device under them, it applies its wide-metal spacing rule to a met2 keep-out, and it reads the met1, met2 and met3 ones as obstructions of their metal planes, which lowers the extracted wiring capacitance of the wires beneath (by 240 fF over the cell with the met1 keep-out). Fill on met1 to met3 over the matched devices is therefore left to the chip's fill step to block.

## Centroid assertions

The script checks each matched group's centroid from the drawn unit positions before it goes on, and a group whose centroid misses the common centroid of its block by more than 5 nm stops the build with a `CentroidError`. The pnp array is checked in both directions (Q1, Q2 and the dummies), the source column in y (S1 to S4 and the dummies), and clamp A's folding sources in both directions (F1, F2, the FB and CB pair, dummies), clamp A's mirror in x (BO, BD, NO, ND, dummies) and in y (BO, BD), and the other groups in x: the R1 and R2 row (R1, R2, dummies), the NB mirror (tail A, tail B, the NB and PC pair, dummies), clamp A's cascodes (CP, CN, dummies), each clamp's pair (side 1, side 2, dummies), clamp B's loads (ML1, ML2, dummies), and the R2 source row (SR1, SR2, dummies). `tests/test_layout_centroids.py` draws both cells with `$PYTHON_EXE` into a temporary folder and swaps units in each of those groups in turn, twice in the folding sources (once within a row, once between rows, which only the y check sees) and twice in the mirror (a bottom unit and a cascode). Every swap must stop the drawing with a centroid error. The test fails if `$PYTHON_EXE` has no klayout module.

## Extracted figures

The figures below come from `signoff extract signoff/nevtik_core.toml nevtik_generator nevtik_startup`, which writes the extracted netlists to `build/extracted/`. A coupling is the sum of the wiring capacitors between the two nets in `nevtik_generator.spice`. The previous drawing is the one with clamp A's pfet loads, extracted by the same command against its own schematic. The figures of the drawing before it are in the design review (Review of the second landing).

| Figure | Previous drawing | This drawing |
|---|---|---|
| VE1 to VDDA | 1.24 fF | 1.76 fF |
| VR1 to VDDA | 1.23 fF | 1.75 fF |
| VE1 to VR1 | 24.4 fF | 29.9 fF |
| VE1, all wiring | 187 fF | 202 fF |
| VR1, all wiring | 111 fF | 126 fF |
| PG, all wiring | 300 fF | 306 fF |
| PG to clamp A's DIODE | 15.4 fF | 14.3 fF |
| PG to PG2, to VR2, to NZ | 0.00 fF | 0.00 fF |
| FOLDP to FOLDN | | 25.5 fF |
| FOLDP to VDDA, FOLDN to VDDA | | 26.1 fF, 17.6 fF |
| FOLDP, FOLDN, all wiring | | 104 fF, 95 fF |
| Loop A's own nets to loop B's own nets, all | 1.08 fF | 3.65 fF |
| VR2 to VDDA | 1.39 fF | 1.39 fF |
| IPTAT, all wiring | 2.98 fF | 2.98 fF |
| IREF, all wiring | 7.51 fF | 7.51 fF |
| PG2 to NZ (Miller capacitor's wiring) | 40.4 fF | 40.4 fF |
| Generator wiring, every net | 4,792 fF | 6,583 fF |
| Start-up wiring, every net | 80.7 fF | 80.7 fF |

VE1 carries more wiring than VR1 in all, because it also runs on to clamp B and to the pnp array, but its coupling to VDDA equals VR1's. Both inputs grew by 15 fF, as clamp A's pair moved 55 µm up and their trunks from the bias row grew with it. In the loop figure, loop A's own nets are PG, VR1, TAILA and every net inside clamp A, loop B's are PG2, VR2, TAILB, NZ, SR1 and every net inside clamp B, and VE1, which both clamps share, is left out. All of the 3.65 fF is to TAILB, whose trunk every lane from the lower blocks to clamp A's slots crosses on met2, and no loop A net reaches PG2, VR2 or clamp B's DIODE. FOLDP and FOLDN couple to each other by 25.5 fF on their adjacent lanes and trunks, which loads both sides alike. FOLDP carries 8.5 fF more to VDDA than FOLDN, and it alone has a lane in the bias row's gate channel, to XMHS's gate, beside the row's VDDA rail.

## Building and checking

| Command | What it does |
|---|---|
| `make layout` | draws both cells into `build/layout/` (part of `make build`) |
| `$PYTHON_EXE layout/nevtik_core.py --only nevtik_startup` | draws one cell |
| `signoff extract signoff/nevtik_core.toml nevtik_startup --out DIR --to DIR` | LVS match and extracted netlist, in seconds |
| `signoff run signoff/nevtik_core.toml --only drc --out DIR` | the kit's KLayout deck and Magic's full rules |
| `signoff run signoff/nevtik_core.toml` | DRC, LVS, extraction, the planted layout faults and no_zero_state at every corner |
| `make test` | the centroid test among the others |
| `$PYTHON_EXE tools/layout_png.py build/layout/CELL.gds doc/layout_CELL.png` | the pictures in `doc/` |

`$PYTHON_EXE` must be a Python with the klayout module. A cell whose module is missing or raises stops the script with a non-zero exit, and the old GDS of that cell is removed first.

`signoff run signoff/nevtik_core.toml -j 2` gives SIGNOFF PASS: DRC and LVS clean on both cells, both planted faults caught, and no_zero_state at 0.265 µA (tt), 0.234 µA (ss_cold) and 0.210 µA (ff_hot) on the extracted cells, against 0.1 µA. The previous drawing gave 0.285 µA at ss_cold. Since clamp A was folded, the ss_cold sweep needs ngspice's transient fallback for some operating points, and the run notes it. The same bench on the schematic (`signoff sim signoff/nevtik_core.toml dcsweep --corner ss_cold --schematic`) needs the fallback too and gives 0.282 µA. In both, the least current is the PTAT current of one of the two DC sweeps, which settles on a lower state than the nominal 0.351 µA at some supplies. ngspice, run by hand on the same two netlists with the same two sweeps, settled on other states (0.351 µA on the schematic, 0.323 µA on the extracted cells), so the ss_cold figure follows the solver's path more than the drawing.

## Planted faults

Two planted faults in `signoff/nevtik_core.toml` are built with `make layout` and must fail lvs. Both drawings stay DRC-clean. The start-up fault of `signoff/nevtik.toml` (startup_kick_filter) also patches `layout/startup.py`, with a 50 µm × 50 µm MIM capacitor on KICK inside the start-up's rings. On a copy of the tree with the patch applied, the drawing matches its patched schematic in `signoff extract`, stays DRC-clean, and `signoff sim signoff/nevtik.toml startup --corner tt,ss_cold,sf_cold -j 2` gives 44.3 µs at tt, 72.6 µs at ss_cold and 62.2 µs at sf_cold with the folded clamp A, against 50 µs, so the startup_time row catches it at the cold corners. The previous drawing gave 45.4 µs, 80.7 µs and 65.2 µs.

| Fault | Slip | What LVS reports |
|---|---|---|
| startup_tie_on_drain | the start-up's VSSA ties land on the drain columns of the sense and injector nfets | PG shorted to VSSA |
| generator_emitter_via | a via is dropped where Q1's emitter exit on met3 crosses the VE2 ring on met2 | Q1 merged with the Q2 units |

## Benches on the drawn cells

Both cells have their `layout` key and `parasitics = "c"` in `signoff/nevtik.toml`, so every bench that instantiates them, directly or through the included nevtik_analog, simulates their extracted netlists. The integrator and the trigger are not drawn yet and stay on the schematic.

The figures below are the tt figures of `signoff sim signoff/nevtik.toml startup current supply linearity --corner tt -j 2` and `signoff sim signoff/nevtik.toml headroom coreop --corner tt -j 2` on the present drawings, with the folded clamp A, and the dcsweep figure is the tt figure of `signoff run signoff/nevtik_core.toml`. The headroom and coreop decks read XCLA_FOLDP, XCLA_FOLDN, XCLA_CASO and PC of the extracted generator. The previous drawing's figures are those of the drawing with clamp A's pfet loads. The main, accuracy and stability benches were not rerun on this drawing, so their figures are those of the previous drawing, and so are the README's extracted column and the datasheet's figures.

| Bench | Netlist of the generator and start-up | Figure at tt | Previous drawing |
|---|---|---|---|
| linearity | extracted | nonlinearity 0.132 °C | 0.169 °C |
| startup | extracted | 19.64 µs | 19.92 µs |
| dcsweep | extracted | least current 0.265 µA | 0.265 µA |
| current | extracted | 8.42 µA | 7.44 µA |
| supply | extracted | shift 0.275 °C at 27 °C, 0.297 °C at -40 °C, 0.451 °C at 125 °C | 0.198 °C at 27 °C |
| headroom | extracted | tail A 0.173 V, tail B 0.161 V, folding sources 0.300 V, clamp A's mirror 0.365 V | tail A 0.172 V, tail B 0.161 V |
| coreop | extracted | PC 0.509 V, FOLDP 1.498 V | not run |
| main | extracted | not rerun | reading error 0.085 °C |
| accuracy | extracted | not rerun | worst of 8 samples 1.13 °C |
| stability | generator on the schematic, start-up extracted | not rerun | phase margin 58.7° |
| oscillator | neither cell is used | | |

The stability bench opens both loops inside the generator, so it instantiates nevtik_generator_core, nevtik_clamp_a and nevtik_clamp_b from the generator's schematic, which it includes. The sign-off replaces only the cells that a deck instantiates, so those inner subcircuits are simulated as written, and only the start-up is extracted. Because the deck includes the same file that LVS matches against the drawing, its devices cannot drift from the cell. The three instance lines of the deck repeat the wiring of nevtik_generator by hand, and the deck carries its own wire-load estimates in place of the extraction.

The sign-off rewrites a probe of an extracted cell's inner net only where the cell is instantiated at the top of the deck (`v(xgen.xcore.s1)` becomes `v(xgen.xcore_s1)`). Under the included nevtik_analog, `v(xdut.xgen.xcore.s1)` was left as written, and ngspice found no such vector, so the headroom bench first measured nothing on the extracted generator. The headroom deck now places the four cells at its own top level, wired as nevtik_analog wires them and with its wire loads, and reads the extracted generator's inner nets.

## Failures met

| Failure | Cause | Fix | Run |
|---|---|---|---|
| LVS: "port VB lacks 4 pfet_01v8 body", two unmatched well nets | Each pfet drew its own n-well, and the tap's well did not touch them | Draw one n-well over a row (`well=False` on the devices) | `signoff run --only drc,lvs` on a scratch cell of large devices |
| Magic LU.2 on a 16 µm tall nfet | Its far edge was 16.6 µm from the only substrate tap | Taps on both sides of tall devices | the same scratch run |
| Start-up LVS: "the schematic holds ideal elements, which can't be drawn: CWK" | The schematic still carried its 3 fF wire load on KICK | The wire load was removed from the start-up's schematic, as the extraction carries the wiring | `signoff run signoff/nevtik_core.toml --only drc,lvs` |
| Generator DRC: m4.2 spacing between the hold capacitor's top-plate tab and its met4 contact strips | The tab sat between two contact rows | The tab is drawn on a contact row | `signoff run signoff/nevtik_core.toml --only drc` |
| 343 fF of wiring from PG2 to NZ on the Miller capacitor (4% of it) | Magic counts met4 over met3 as wiring capacitance even where capm lies between them | Three met4 contact strips replace the full met4 top plate, which leaves 41 fF | `signoff extract signoff/nevtik_core.toml nevtik_generator` |
| Generator LVS: no nfet, no lvt nfet and 8 of 51 pfets left in the layout | The FOM and poly fill keep-outs (22/24, 33/24) over the matched blocks, which Magic reads as active obstructions | Those keep-outs are not drawn | `signoff extract signoff/nevtik_core.toml nevtik_generator` |
| Generator DRC: 282 Magic met2.3b errors (wide met2 spacing) | Magic reads the met2 fill keep-out (105/52) as wide met2 | The met2 keep-out is not drawn | `signoff run signoff/nevtik_core.toml --only drc` |
| Generator wiring 4,550 fF instead of 4,792 fF (VE1 152 fF instead of 187 fF) | The met1 fill keep-out (62/24) shields the wires beneath it in Magic's extraction, and the met3 one does so by a few femtofarads | Only the met4 and met5 keep-outs are drawn | `signoff extract signoff/nevtik_core.toml nevtik_generator`, with and without each keep-out |
| Four floating met2 nets at the left edge of the generator | Slivers of the VDDA ring's met2 were left between the cuts for IPTAT, IREF and their shields | Cuts closer than 1.2 µm merge | `signoff extract signoff/nevtik_core.toml nevtik_generator` |
| Generator drawing stopped: "clamp A folding sources: centroid of FB CB is 34.882 um, +0.175 um off" | The rows of folding sources with three drain lanes stood taller than those with two, which moved the middle rows off a common pitch in y | Every row's channel is padded to the depth of the deepest | `make layout` |
