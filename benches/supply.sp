Nevtik supply step from 1.62 V to 1.98 V
.include $ROOT/spice/nevtik_analog.spice

* supply, up to 1.62 V, a 1 us step to 1.98 V and back
* The control section places the steps in periods of the corner's own
* oscillation. The times written here only keep them out of the first run.
vsup vsup 0 pwl(0 0 10u 1.62 1 1.62 1.000001 1.98)
rsup vsup vdda 10

* SEL low for fast mode, then high for fine mode, on the logic supply
vsel seldrv 0 pwl(0 0 1 0 1.000000002 {vdd})
rsel seldrv sel 1k

xdut vdda 0 sel osc nevtik_analog
cosc osc 0 10f

* logic level for the control section
vlevel level 0 {vdd}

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

* read the fast period at 1.62 V
* A 50 ns step ceiling, which read X within 2e-5 of a 20 ns one in the
* accuracy deck (doc/notes/simulation-integration-method.md)
save v(osc) v(level)
tran 50n 160u
let high = v(level)[0]
let half = high/2
meas tran first_rise when v(osc)=$&half rise=1 td=40u
meas tran third_rise when v(osc)=$&half rise=3 td=40u
let period = (third_rise - first_rise)/2
let fast_period_us = period*1e6
echo "fast_period_us = $&fast_period_us"

* place the steps in periods: fast mode at 1.62 V from 110 us for 5, at
* 1.98 V for 8, fine mode at 1.98 V for 22 and at 1.62 V for 18
* Fine mode at 1.98 V needs the most, because the period grows with the
* supply and the post-processing skips the first whole period after each event.
let step_up = 110e-6 + 5*period
let step_up_end = step_up + 1e-6
let sel_rise = step_up_end + 8*period
let sel_high = sel_rise + 2e-9
let step_down = sel_rise + 22*period
let step_down_end = step_down + 1e-6
let stop = step_down_end + 18*period
alter @vsup[pwl] = [ 0 0 10e-6 1.62 $&step_up 1.62 $&step_up_end 1.98 $&step_down 1.98 $&step_down_end 1.62 ]
alter @vsel[pwl] = [ 0 0 $&sel_rise 0 $&sel_high $&high ]

* run the steps
save v(osc) v(sel) v(vsup)
tran 50n $&stop
wrdata supply_wave.txt v(osc) v(sel) v(vsup)
.endc
.end
