second integrator: step response in its integrating phase, for slew rate and settling

* the plate references step by step/2 per side for the one phi1 of clock 30, so the output
* steps by about 0.1 step; 0.68 V is integrator 1's largest step
.param period=195.3125n step=0.68 step_start={30*period - 10n}
.include benches/ota2_fixture.sp
.option reltol=1e-4

.control
set num_threads=1
save outp outn refp refn
* steps below 0.5 ns stall on the dc-hold branches at ss_cold
tran 0.5n 6.4u 5.6u 0.5n
let out = v(outp) - v(outn)
let slope = deriv(out)/1e6
* the phi1 edge kicks the output for the first few ns, so the slope is read after it; a step
* this small may settle without slewing, and then slew_v_us is only a lower bound
let begin = 30*195.3125n + 2n
let clear = begin + 5n
let slewing = begin + 60n
meas tran slew_down min slope from=$&clear to=$&slewing
meas tran slew_up max slope from=$&clear to=$&slewing
let early = begin + 80n
let late = 30*195.3125n + 190n
let before = 30*195.3125n - 20n
meas tran out_before find out at=$&before
meas tran out_early find out at=$&early
meas tran out_late find out at=$&late
let step_out = out_late - out_before
let settling_error = abs(out_early - out_late)/abs(step_out)
let slew_v_us = max(abs(slew_down), abs(slew_up))
print slew_v_us step_out settling_error
.endc
.end
