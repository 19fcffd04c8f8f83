Nevtik supply current over whole periods
.include $ROOT/spice/nevtik_analog.spice

* supply through the regulator's 10 ohm
vsup vsup 0 pwl(0 0 10u {vdd})
rsup vsup vdda 10

* SEL low for fast mode, high from 220 us for fine mode
vsel seldrv 0 pwl(0 0 220u 0 220.002u {vdd})
rsel seldrv sel 1k

xdut vdda 0 sel osc nevtik_analog
cosc osc 0 10f

* Hold reltol at 1e-4, because at the default of 1e-3 the X of a single
* period scatters by up to 0.5 C at ff, 125 C
.options reltol=1e-4

* Solve with KLU, which runs the whole-circuit transient about a seventh faster
* than Sparse 1.3 and moves X by at most 2e-5 (doc/notes/simulation-integration-method.md)
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* A 50 ns step ceiling, which read X within 2e-5 of a 20 ns one in the
* accuracy deck (doc/notes/simulation-integration-method.md)
save v(osc) v(sel) i(vsup)
tran 50n 530u
let idd = -i(vsup)
wrdata current_wave.txt v(osc) v(sel) idd
.endc
.end
