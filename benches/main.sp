Nevtik whole circuit with the counter
.include $ROOT/spice/nevtik_analog.spice

* supply, 10 us ramp through the regulator's 10 ohm
vsup vsup 0 pwl(0 0 10u {vdd})
rsup vsup vdda 10

* macro and the synchroniser's input as OSC load
xdut vdda 0 sel osc nevtik_analog
cosc osc 0 10f

* OSC into the counter at VDDA/2
* The bridge's own delay is cut from 1 ns to 1 ps, so that the logic sees
* each edge at the time point that follows the analog crossing.
aosc [osc] [osc_logic] osc_bridge
.model osc_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* counter, clock, reset and conversion requests in Icarus
* The wrapper writes its counts and edges to main_counter.txt in the run folder.
* Its outputs leave 25 ns late, longer than the 20 ns largest step, because with
* a shorter delay d_cosim cuts a step back behind Icarus's time and the shim
* reports a time reversal.
acounter [osc_logic] [sel_logic finished_logic] counter
.model counter d_cosim simulation="ivlng" delay=25n
+ sim_args=["$ROOT/build/cosim/nevtik_cosim.vvp"]

* SEL from sel_fine with 2 ns edges through the 1 kohm source resistance
aout [sel_logic finished_logic] [seldrv finished] out_bridge
.model out_bridge dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n
rsel seldrv sel 1k
rfinished finished 0 1meg

* Hold reltol at 1e-4, because at the default of 1e-3 the X of a single
* period scatters by up to 0.5 C at ff, 125 C
.options reltol=1e-4

* Solve with KLU, which runs the whole-circuit transient about a seventh faster
* than Sparse 1.3 and moves X by at most 2e-5 (doc/notes/simulation-integration-method.md)
.options klu

* Stop once the wrapper has the last conversion's counts
* The stop time only bounds a counter that never finishes.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(osc) v(sel) v(xdut.vcap) v(finished)
stop when v(finished) > 0.5
tran 20n 2.5m
wrdata main_wave.txt v(osc) v(sel) v(xdut.vcap)
.endc
.end
