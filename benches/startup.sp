Nevtik start-up from a 10 us supply ramp
.include $ROOT/spice/nevtik_analog.spice

* supply, 10 us ramp from 0 V through the regulator's 10 ohm
vsup vsup 0 pwl(0 0 10u {vdd})
rsup vsup vdda 10

* SEL held low, as the counter's reset leaves it
vsel seldrv 0 0
rsel seldrv sel 1k

xdut vdda 0 sel osc nevtik_analog
cosc osc 0 10f

* Solve with KLU, which runs the whole-circuit transient about a seventh faster
* than Sparse 1.3 and moves X by at most 2e-5 (doc/notes/simulation-integration-method.md)
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* A 50 ns step ceiling, against the 50 us limit of the first turn
save v(osc)
tran 50n 300u
wrdata startup_wave.txt v(osc)
.endc
.end
