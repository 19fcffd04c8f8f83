Nevtik operating point of the generator and start-up
.include $ROOT/spice/nevtik_startup.spice
.include $ROOT/spice/nevtik_generator.spice

* The core alone, its outputs held near their levels in the running loop
* (IPTAT near the top of the VCAP ramp, IREF at the sink's drain), so that
* the schematic and the extracted cells can be compared branch by branch.
vsup vdda 0 {vdd}
xstart vdda 0 pg nb nevtik_startup
xgen vdda 0 pg nb iptat iref nevtik_generator
vptat iptat 0 0.9
vref iref 0 0.7

.control
set num_threads=1
op
let iptat_ua = i(vptat)*1e6
let iref_ua = i(vref)*1e6
let idd_ua = -i(vsup)*1e6
let pg_v = v(pg)
let nb_v = v(nb)
let pg2_v = v(xgen.pg2)
let pc_v = v(xgen.pc)
let ve1_v = v(xgen.ve1)
let ve2_v = v(xgen.xcore.ve2)
let vr1_v = v(xgen.vr1)
let vr2_v = v(xgen.vr2)
let tail_a_v = v(xgen.taila)
let tail_b_v = v(xgen.tailb)
let fold_a_v = v(xgen.xcla.foldp)
let offset_a_mv = (vr1_v - ve1_v)*1e3
let offset_b_mv = (vr2_v - ve1_v)*1e3
print iptat_ua iref_ua idd_ua pg_v nb_v pg2_v pc_v ve1_v ve2_v vr1_v vr2_v tail_a_v tail_b_v fold_a_v
print offset_a_mv offset_b_mv
.endc
.end
