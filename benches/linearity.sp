Nevtik X against temperature at typical
.include $ROOT/spice/nevtik_analog.spice

* supply, 10 us ramp through the regulator's 10 ohm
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
save v(osc) v(sel)

* run both modes at each temperature
* A 100 ns step ceiling with KLU runs in two thirds of the time of a 50 ns one
* with Sparse 1.3, which the sign-off's samples need, and moves X by at most
* 3.4e-5 (0.011 C) (doc/notes/simulation-integration-method.md)
foreach celsius -40 -25 -10 5 20 27 35 50 65 85 105 125
  option temp=$celsius
  tran 100n 680u
  wrdata linearity_{$celsius}.txt v(osc) v(sel)
  destroy all
end
.endc
.end
