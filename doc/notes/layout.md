# Layout of the generator and start-up

The generator and the start-up are drawn by `layout/nevtik_core.py`, a klayout.db script that writes `build/layout/nevtik_generator.gds` and `build/layout/nevtik_startup.gds`. Every MOS, contact, via, wire, tap and port label comes from `layout/devices.py`. The cells place those devices and draw their own straight wires, so there is no router and no generator library (the kit's KLayout PCell library lacks its Python modules on this machine). The kit's pnp cell is read from the kit's GDS at build time and is never copied into the tree.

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

Sources and drains leave on met2 through vias on their met1 strips, because the met1 gate strap spans the whole gate region. Taps are contacted strips at least 0.41 µm across. Magic's full rules want a contacted tap within 15 µm of every diffusion point (LU.2, LU.3), so a pfet row has n-well ties at both ends and every nfet has a substrate tap below it. Ports are met1 or met2 boxes with a pin shape and text on the pin layer (x/16, which Magic takes as a port) and text on the label layer (x/5).

## Start-up

The five pull-up pfets (w=1, l=20) are stacked as five rows in one n-well and snake from VDDA to KICK through met2 links at alternating ends. Their gates join on one met1 spine that runs down to the VSSA rail. N-well ties flank the rows and feed the VDDA rail above them. The sense nfet (w=2, l=2) and the injector (w=1, l=8) sit below the well on a substrate tap that is the VSSA rail, and KICK runs down the right side on met2 to the injector's gate and the sense drain. The cell measures 24.2 µm × 17.4 µm (421 µm² in the lvs check).

![Start-up layout](../layout_startup.png)

| Port | Layer | Place |
|---|---|---|
| VDDA | met1 | rail above the pull-up rows |
| VSSA | met1 | substrate tap rail at the bottom |
| PG | met1 | injector drain |
| NB | met1 | sense gate strap |

## Generator

The generator is built around a spine of vertical met1 trunks, one for each net that leaves a block. Every block brings its nets out on met2 lanes to the edge that faces the spine, and nets used on both sides cross under the blocks on met2. The column of PTAT source units and RZ sits left of the spine. To the right, from the bottom up, are the nfet bias row (NB, the tails and the PC sink), the pfet row of cascodes and bias devices, the pnp array, the R1 and R2 row, the two clamp pair rows, the two clamp load rows and the R2 source row. The MIM capacitors sit beside the narrow blocks, and their plates reach the spine on met3 across the quiet middle of the R1 and R2 row. The ports are labelled on met1 at the feet of their trunks. The inner nets that benches probe carry met1 text (68/5) only, so they stay nets and never become ports.

| Group | Arrangement |
|---|---|
| Q1, Q2 | Q1 at the centre of a 3 × 3 array of the kit's pnp cell, the eight Q2 units around it |
| PTAT source units | one column of 11 in the order S1 S2 S3 S2 S1 S4 S1 S2 S3 S2 S1, every group centred on the middle unit |
| R2 source and its copy | one row of 10 with the two copy units at positions 2 and 7 |
| Clamp loads | ML1 ML2 ML2 ML1, the two series devices of each load unit apart |
| Clamp input pairs | 1 2 2 1 1 2 2 1 over the four series devices of each side |
| R1, R2 | 51 equal segments in one row, R1 at positions 6, 19, 31 and 44, so R1 and R2 share a centroid |
| RZ | a serpentine of 30 of the same segments |

Every array has a shorted dummy at each end (pfets tied to VDDA, lvt nfets and resistor segments to VSSA). R1, R2 and RZ are res_high_po segments of w=1 and l=41, 4, 47 and 30 of them. R2 would need 47.07 segments, and the 3 µm remainder is left out, because a short segment carries a whole contact head (about 300 Ω) and would break the ratio of identical units. R2/R1 is then 47/4 = 11.750 at every corner and temperature, 0.51% above the 11.691 of the single-piece schematic in an ngspice operating point of the kit's model at tt. The cell measures 282.9 µm × 282.6 µm (79,938 µm² in the lvs check).

![Generator layout](../layout_generator.png)

## Building and checking

| Command | What it does |
|---|---|
| `make layout` | draws both cells into `build/layout/` (part of `make build`) |
| `$PYTHON_EXE layout/nevtik_core.py --only nevtik_startup` | draws one cell |
| `signoff extract signoff/nevtik_core.toml nevtik_startup --out DIR --to DIR` | LVS match and extracted netlist, in seconds |
| `signoff run signoff/nevtik_core.toml --only drc --out DIR` | the kit's KLayout deck and Magic's full rules |
| `signoff run signoff/nevtik_core.toml` | DRC, LVS, extraction, the planted layout fault and no_zero_state at every corner |
| `$PYTHON_EXE tools/layout_png.py build/layout/CELL.gds doc/layout_CELL.png` | the pictures in `doc/` |

`$PYTHON_EXE` must be a Python with the klayout module. A cell whose module is missing or raises stops the script with a non-zero exit, and the old GDS of that cell is removed first.

Two planted faults in `signoff/nevtik_core.toml` are built with `make layout` and must fail lvs. Both drawings stay DRC-clean.

| Fault | Slip | What LVS reports |
|---|---|---|
| startup_tie_on_drain | the start-up's VSSA ties land on the drain columns of the sense and injector nfets | PG shorted to VSSA |
| generator_emitter_via | a via is dropped where Q1's emitter channel on met1 crosses the VE2 ring on met2 | Q1 merged with the Q2 units |

The full `signoff run signoff/nevtik_core.toml` gives SIGNOFF PASS, with no_zero_state at 0.265 µA (tt), 0.285 µA (ss_cold) and 0.210 µA (ff_hot) on the extracted cells.

## Benches on the drawn cells

Both cells have their `layout` key and `parasitics = "c"` in `signoff/nevtik.toml`, so every bench that instantiates them, directly or through the included nevtik_analog, simulates their extracted netlists. The integrator and the trigger are not drawn yet and stay on the schematic. The figures below are the tt figures of `signoff run signoff/nevtik.toml` on the present drawings and netlists (the run behind the README's extracted column), and the headroom figure is from `signoff sim signoff/nevtik.toml headroom --corner tt`.

| Bench | Netlist of the generator and start-up | Figure at tt |
|---|---|---|
| linearity | extracted | nonlinearity 0.166 °C |
| startup | extracted | 19.97 µs |
| dcsweep | extracted | least current 0.265 µA |
| current | extracted | 7.44 µA |
| supply | extracted | shift 0.218 °C |
| main | extracted | reading error 0.085 °C |
| accuracy | extracted | worst of 8 samples 1.13 °C |
| headroom | extracted | tail A 0.172 V, tail B 0.161 V |
| stability | generator on the schematic, start-up extracted | phase margin 58.7° |
| oscillator | neither cell is used | |

The stability bench opens both loops inside the generator, so it instantiates nevtik_generator_core, nevtik_clamp_a and nevtik_clamp_b from the generator's schematic, which it includes. The sign-off replaces only the cells that a deck instantiates, so those inner subcircuits are simulated as written, and only the start-up is extracted. Because the deck includes the same file that LVS matches against the drawing, its devices cannot drift from the cell. The three instance lines of the deck repeat the wiring of nevtik_generator by hand, and the deck carries its own wire-load estimates in place of the extraction.

The sign-off rewrites a probe of an extracted cell's inner net only where the cell is instantiated at the top of the deck (`v(xgen.xcore.s1)` becomes `v(xgen.xcore_s1)`). Under the included nevtik_analog, `v(xdut.xgen.xcore.s1)` was left as written, and ngspice found no such vector, so the headroom bench first measured nothing on the extracted generator. The headroom deck now places the four cells at its own top level, wired as nevtik_analog wires them and with its wire loads, and reads the extracted generator's inner nets (the headroom figure above).

## Failures met

| Failure | Cause | Fix | Run |
|---|---|---|---|
| LVS: "port VB lacks 4 pfet_01v8 body", two unmatched well nets | Each pfet drew its own n-well, and the tap's well did not touch them | Draw one n-well over a row (`well=False` on the devices) | `signoff run --only drc,lvs` on a scratch cell of large devices |
| Magic LU.2 on a 16 µm tall nfet | Its far edge was 16.6 µm from the only substrate tap | Taps on both sides of tall devices | the same scratch run |
| Start-up LVS: "the schematic holds ideal elements, which can't be drawn: CWK" | The schematic still carried its 3 fF wire load on KICK | The wire load was removed from the start-up's schematic, as the extraction carries the wiring | `signoff run signoff/nevtik_core.toml --only drc,lvs` |
| Generator DRC: m4.2 spacing between the hold capacitor's top-plate tab and its met4 contact strips | The tab sat between two contact rows | The tab is drawn on a contact row | `signoff run signoff/nevtik_core.toml --only drc` |
| 343 fF of wiring from PG2 to NZ on the Miller capacitor (4% of it) | Magic counts met4 over met3 as wiring capacitance even where capm lies between them | Three met4 contact strips replace the full met4 top plate, which leaves 41 fF | `signoff extract signoff/nevtik_core.toml nevtik_generator` |
