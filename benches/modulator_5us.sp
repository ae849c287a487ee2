bendsm modulator, 5 us from the supply ramp, for the simulation time

.param period=195.3125n start=1u
.include ../circuits/modulator.spice
.include benches/loads.sp

.include benches/modulator_fixture.sp

.save v(d)
* the step may grow past the print step, to 10 ns, between clock edges
.tran 2n 5u 0 10n

.control
run
rusage time traniter tranpoints accept rejected
let simulated_us = 1e6*time[length(time) - 1]
print simulated_us
.endc
.end
