Nevtik settling of fast-mode X after power-up
.include $ROOT/spice/nevtik_analog.spice

* supply, 10 us ramp through the regulator's 10 ohm
vsup vsup 0 pwl(0 0 10u {vdd})
rsup vsup vdda 10

* SEL held low, as the counter's reset leaves it
vsel seldrv 0 0
rsel seldrv sel 1k

xdut vdda 0 sel osc nevtik_analog
cosc osc 0 10f

* Hold reltol at 1e-4, because at the default of 1e-3 the X of a single
* period scatters by up to 0.5 C at ff, 125 C
.options reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(osc)
tran 20n 500u
wrdata settling_wave.txt v(osc)
.endc
.end
