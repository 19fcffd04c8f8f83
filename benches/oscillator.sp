Nevtik oscillator core, integrator and Schmitt trigger
.include $ROOT/spice/nevtik_integrator.spice
.include $ROOT/spice/nevtik_schmitt.spice

.param vdd=1.8
.param iptat=0.5u iref=0.54u

* Supply, ramped in 1 us through 10 ohm
VSUP supply 0 pwl(0 0 1u {vdd})
RSUP supply vdda 10

* Generator outputs
* The ideal sources hang on their own rail so that VSUP carries the blocks' current alone
VGEN genrail 0 pwl(0 0 1u {vdd})
IPTAT genrail iptat {iptat}
IREF genrail iref {iref}
* About 10 fF of cascode drain and 100 um of wire on each output
CPTAT iptat 0 10f
CREF iref 0 10f

* Mode select, low at power-up as the counter's reset leaves it
* The control section places its rise in periods of the corner's own
* oscillation; the time written here only keeps it out of the first run.
VSEL selsource 0 pwl(0 0 1 0 1.000000002 {vdd})
RSEL selsource sel 1k

* Core
XINT vdda 0 iptat iref ph phb sel vcap nevtik_integrator
XTRIG vdda 0 vcap osc ph phb nevtik_schmitt

* Synchroniser load, two D pins and 60 um of wire
COSC osc 0 10f

* Reference levels for the measurements
VHALF half 0 {vdd/2}
VRATIO ratio 0 {iptat/iref}
VTOP top 0 {vdd}

.options reltol=1e-4 chgtol=1e-16

.control
set num_threads=1
* read the fast period
save v(osc) v(half) v(top)
tran 10n 150u 0 50n
let level = v(half)[0]
let rail = v(top)[0]
meas tran first_rise when v(osc)=$&level rise=1 td=20u
meas tran second_rise when v(osc)=$&level rise=2 td=20u
let period = second_rise - first_rise

* place SEL and the stop in periods: the fast window (4 periods from the
* first rise after 30 us) ends before 30 us + 6 periods; the fine period is
* 4 fast ones, and the fine window skips the first started fine period and
* then holds 2, which 5 fine periods after SEL cover with one to spare
let sel_rise = 30e-6 + 6*period
let sel_high = sel_rise + 2e-9
let fine_skip = sel_rise + 4*period
let stop = sel_rise + 20*period
alter @vsel[pwl] = [ 0 0 $&sel_rise 0 $&sel_high $&rail ]
* a shell variable carries the fine window's start into the next plot
set fine_skip = $&fine_skip

save v(osc) v(vcap) v(iptat) v(iref) i(vsup) v(half) v(ratio) v(top)
tran 10n $&stop 0 50n

let level = v(half)[0]
let ideal = v(ratio)[0]
let rail = v(top)[0]

* Fast mode, 4 whole periods from the first rise after 30 us
let start = 30u
let periods = 4
meas tran fast_begin when v(osc)=$&level rise=1 td=$&start
let high = 0
let low = 0
let k = 1
while k <= periods
  let next = k + 1
  meas tran edge_rise when v(osc)=$&level rise=$&k td=$&start
  meas tran edge_fall when v(osc)=$&level fall=$&k td=$&fast_begin
  meas tran edge_next when v(osc)=$&level rise=$&next td=$&start
  let high = high + edge_fall - edge_rise
  let low = low + edge_next - edge_fall
  let k = k + 1
end
let fast_end = edge_next
let x_fast = low / high
let t_high_us = high / periods * 1e6
let t_low_us = low / periods * 1e6
meas tran supply_fast avg i(vsup) from=$&fast_begin to=$&fast_end
meas tran vcap_fast_min min v(vcap) from=$&fast_begin to=$&fast_end
meas tran vcap_fast_max max v(vcap) from=$&fast_begin to=$&fast_end
meas tran ptat_fast_peak max v(iptat) from=$&fast_begin to=$&fast_end
let settled = edge_fall - 100n
meas tran ptat_fast_max find v(iptat) at=$&settled
meas tran ref_fast_max max v(iref) from=$&fast_begin to=$&fast_end

* Check that OSC is high while VCAP rises
meas tran vcap_at_rise find v(vcap) at=$&fast_begin
meas tran vcap_at_fall find v(vcap) at=$&edge_fall
let polarity = vcap_at_fall gt vcap_at_rise

* Fine mode, skip the first period after SEL rises, then 2 whole periods
let start = $fine_skip
let periods = 2
meas tran fine_begin when v(osc)=$&level rise=1 td=$&start
let high = 0
let low = 0
let k = 1
while k <= periods
  let next = k + 1
  meas tran edge_rise when v(osc)=$&level rise=$&k td=$&start
  meas tran edge_fall when v(osc)=$&level fall=$&k td=$&fine_begin
  meas tran edge_next when v(osc)=$&level rise=$&next td=$&start
  let high = high + edge_fall - edge_rise
  let low = low + edge_next - edge_fall
  let k = k + 1
end
let fine_end = edge_next
let x_fine = low / high
let t_high_fine_us = high / periods * 1e6
let t_low_fine_us = low / periods * 1e6
meas tran supply_fine avg i(vsup) from=$&fine_begin to=$&fine_end
meas tran vcap_fine_min min v(vcap) from=$&fine_begin to=$&fine_end
meas tran vcap_fine_max max v(vcap) from=$&fine_begin to=$&fine_end
meas tran ptat_fine_peak max v(iptat) from=$&fine_begin to=$&fine_end
let settled = edge_fall - 100n
meas tran ptat_fine_max find v(iptat) at=$&settled
meas tran ref_fine_max max v(iref) from=$&fine_begin to=$&fine_end

* Figures
let error_fast = abs(x_fast / ideal - 1)
let error_fine = abs(x_fine / ideal - 1)
let x_error = error_fast
if error_fine > error_fast
  let x_error = error_fine
end
let x_mode_error = abs(x_fine / x_fast - 1)
let vcap_min = vcap_fast_min
if vcap_fine_min < vcap_min
  let vcap_min = vcap_fine_min
end
let vcap_max = vcap_fast_max
if vcap_fine_max > vcap_max
  let vcap_max = vcap_fine_max
end
let headroom_ptat = rail - ptat_fast_max
if rail - ptat_fine_max < headroom_ptat
  let headroom_ptat = rail - ptat_fine_max
end
let ptat_peak = ptat_fast_peak
if ptat_fine_peak > ptat_peak
  let ptat_peak = ptat_fine_peak
end
let headroom_ref = rail - ref_fast_max
if rail - ref_fine_max < headroom_ref
  let headroom_ref = rail - ref_fine_max
end
let idd_ua = -supply_fast * 1e6
let idd_fine_ua = -supply_fine * 1e6
print x_fast x_fine x_error x_mode_error
print t_high_us t_low_us t_high_fine_us t_low_fine_us
print vcap_min vcap_max headroom_ptat headroom_ref ptat_peak
print idd_ua idd_fine_ua polarity
.endc

.end
