Nevtik headroom of the generator and the sink in the running loop
.include $ROOT/spice/nevtik_startup.spice
.include $ROOT/spice/nevtik_generator.spice
.include $ROOT/spice/nevtik_integrator.spice
.include $ROOT/spice/nevtik_schmitt.spice

* supply, 10 us ramp through the regulator's 10 ohm
vsup vsup 0 pwl(0 0 10u {vdd})
rsup vsup vdda 10

* SEL low, fast mode
vsel seldrv 0 0
rsel seldrv sel 1k

* the four cells wired as nevtik_analog wires them, with its wire loads
* The deck places them at its own top level, so that the sign-off's probe
* names reach the inner nets of the drawn generator (it rewrites probes of
* cells instanced in the deck, not of cells inside an included subcircuit).
xstart vdda 0 pg nb nevtik_startup
xgen vdda 0 pg nb iptat iref nevtik_generator
xint vdda 0 iptat iref ph phb sel vcap nevtik_integrator
xtrig vdda 0 vcap osc ph phb nevtik_schmitt
cwiptat iptat 0 15f
cwiref iref 0 15f
cwpg pg 0 5f
cwnb nb 0 5f
cwph ph 0 10f
cwphb phb 0 10f
cwsel sel 0 10f
cwosc osc 0 5f
cosc osc 0 10f

.control
set num_threads=1
save v(vdda) v(pg) v(xgen.pg2) v(xgen.pc) v(nb) v(xgen.ve1)
+ v(xgen.xcore.s1) v(xgen.xcore.s3) v(xgen.xcore.sr1) v(xgen.xcore.sr2)
+ v(xgen.vr2) v(iptat) v(iref) v(xgen.taila) v(xgen.tailb)
+ v(xgen.xcla.foldp) v(xgen.xcla.foldn) v(xgen.xcla.caso)
+ v(xgen.xclb.diode) v(vcap)
tran 20n 120u

* settled loop, after the power-up transient
let vdda = v(vdda)
let source_gate = vdda - v(pg)
let core_source = vdda - v(xgen.xcore.s1)
let core_cascode = v(xgen.xcore.s1) - v(xgen.ve1)
let ptat_source = vdda - v(xgen.xcore.s3)
let ptat_cascode = v(xgen.xcore.s3) - v(iptat)
let r2_source = vdda - v(xgen.xcore.sr1)
let r2_cascode = v(xgen.xcore.sr1) - v(xgen.vr2)
let ref_source = vdda - v(xgen.xcore.sr2)
let ref_cascode = v(xgen.xcore.sr2) - v(iref)
let fold_a = vdda - max(v(xgen.xcla.foldp), v(xgen.xcla.foldn))
let pair_a = min(v(xgen.xcla.foldp), v(xgen.xcla.foldn)) - v(xgen.taila)
let mirror_a = v(pg) - v(xgen.xcla.caso)
let mirror_bottom_a = v(xgen.xcla.caso)
let load_b = vdda - v(xgen.xclb.diode)
let pair_b = v(xgen.pg2) - v(xgen.tailb)
let ve1 = v(xgen.ve1)
let tail_a = v(xgen.taila)
let tail_b = v(xgen.tailb)
let vcap = v(vcap)
meas tran vsg_source_v avg source_gate from=80u to=120u
meas tran vsd_core_source_v min core_source from=80u to=120u
meas tran vsd_core_cascode_v min core_cascode from=80u to=120u
meas tran vsd_ptat_source_v min ptat_source from=80u to=120u
meas tran vsd_ptat_cascode_v min ptat_cascode from=80u to=120u
meas tran vsd_r2_source_v min r2_source from=80u to=120u
meas tran vsd_r2_cascode_v min r2_cascode from=80u to=120u
meas tran vsd_ref_source_v min ref_source from=80u to=120u
meas tran vsd_ref_cascode_v min ref_cascode from=80u to=120u
meas tran vsd_fold_a_v min fold_a from=80u to=120u
meas tran vds_pair_a_v min pair_a from=80u to=120u
meas tran vds_mirror_a_v min mirror_a from=80u to=120u
meas tran vds_mirror_bottom_a_v min mirror_bottom_a from=80u to=120u
meas tran vsg_load_b_v avg load_b from=80u to=120u
meas tran vds_pair_b_v min pair_b from=80u to=120u
meas tran ve1_v avg ve1 from=80u to=120u
meas tran vds_tail_a_v min tail_a from=80u to=120u
meas tran vds_tail_b_v min tail_b from=80u to=120u
meas tran vcap_min_v min vcap from=80u to=120u
meas tran vcap_max_v max vcap from=80u to=120u
.endc
.end
