Nevtik DC sweep of the supply, up, down and from the off state

* supply through the regulator's 10 ohm
vsup vsup 0 {vdd}
rsup vsup vdda 10

* generator and start-up with the integrator's DC loads
* The 0 V sources read the port currents. IREF holds the half PTAT copy and the
* R2 copy, so the R2 copy is IREF less IPTAT/2.
xstart vdda 0 pg nb nevtik_startup
xgen vdda 0 pg nb iptat_out iref_out nevtik_generator
vptat iptat_out iptat 0
vref iref_out iref 0

* loads standing in for the integrator
* IREF sees the integrator's mirror input, and IPTAT the diode that was its dump
* before the dump followed the trip point. The diode sits near 1.0 V, below the
* dump's level, so it gives the IPTAT cascode more room than the integrator does.
* The integrator itself is left out, because the 32-device chain that biases its
* dump has 31 nodes that float below the chain's threshold, and the sweep then
* did not end within the sign-off's 30 minutes at ss, -40 C.
xmi1 iref iref incas 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmi2 incas iref inmid 0 sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi3 inmid iref 0 0 sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdn iptat iptat 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* off state: the operating point holds every source off and NB low, and the
* transient then releases it at the corner's supply
.ic v(pg)={vdd} v(xgen.pg2)={vdd} v(nb)=0

.control
set num_threads=1

* sweep up from 0 V, and read 1.62 V to 1.98 V
dc vsup 0 1.98 0.01
let supply = v(vsup)
let outside = 1e3*(1 - (supply ge 1.615)*(supply le 1.985))
let ptat_ua = i(vptat)*1e6
let r2_ua = (i(vref) - i(vptat)/2)*1e6
let up_ptat = vecmin(ptat_ua + outside)
let up_r2 = vecmin(r2_ua + outside)
let nominal = vecmin(ptat_ua + 1e3*(abs(supply - 1.8) gt 0.005))
set up_ptat = "$&up_ptat"
set up_r2 = "$&up_r2"
set nominal = "$&nominal"

* sweep down from 1.98 V
dc vsup 1.98 0 -0.01
let supply = v(vsup)
let outside = 1e3*(1 - (supply ge 1.615)*(supply le 1.985))
let ptat_ua = i(vptat)*1e6
let r2_ua = (i(vref) - i(vptat)/2)*1e6
let down_ptat = vecmin(ptat_ua + outside)
let down_r2 = vecmin(r2_ua + outside)
set down_ptat = "$&down_ptat"
set down_r2 = "$&down_r2"

* release the off state and read the currents it settles to
* The transient runs after the sweeps, because a DC sweep that follows a
* transient in the same ngspice settled 10% low at tt.
tran 100n 300u
let ptat_ua = i(vptat)*1e6
let r2_ua = (i(vref) - i(vptat)/2)*1e6
meas tran i_off_ptat_ua avg ptat_ua from=250u to=300u
meas tran i_off_r2_ua avg r2_ua from=250u to=300u
set off_ptat = "$&i_off_ptat_ua"
set off_r2 = "$&i_off_r2_ua"

* least of both currents over every start
let least = 1e3
foreach value $off_ptat $off_r2 $up_ptat $up_r2 $down_ptat $down_r2
  if $value < least
    let least = $value
  end
end
echo "i_up_ptat_ua = $up_ptat"
echo "i_up_r2_ua = $up_r2"
echo "i_down_ptat_ua = $down_ptat"
echo "i_down_r2_ua = $down_r2"
echo "i_nominal_ua = $nominal"
echo "i_min_ua = $&least"
.endc
.end
