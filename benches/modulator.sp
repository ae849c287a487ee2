bendsm modulator, 0.2 V differential dc input, from a supply ramp

.param period=195.3125n start=1u skip=30 clocks=200
.param tstop={start + (skip + clocks + 0.95) * period}
.include ../circuits/modulator.spice
.include benches/loads.sp

.include benches/modulator_fixture.sp

.save v(d) v(sup) i(vsup) v(xmod.i1p) v(xmod.i1n) v(xmod.i2p) v(xmod.i2n)
.save i(vrp0) i(vrn0) i(vcm0) v(rp0) v(rn0) v(cm0)
.csparam period={period} start={start} skip={skip} clocks={clocks}
* the step may grow past the print step, to 10 ns, between clock edges
.tran 2n {tstop} 0 10n

.control
run
let t0 = start + skip * period
let t1 = t0 + clocks * period
let supply = -v(sup) * i(vsup)
let references = -(v(rp0) * i(vrp0) + v(rn0) * i(vrn0) + v(cm0) * i(vcm0))
meas tran supply_power avg supply from=$&t0 to=$&t1
meas tran reference_power avg references from=$&t0 to=$&t1
let power_uw = 1e6 * supply_power
let ref_power_uw = 1e6 * reference_power
print power_uw ref_power_uw
let dbit = v(d)
let cm1 = (v(xmod.i1p) + v(xmod.i1n)) / 2
let cm2 = (v(xmod.i2p) + v(xmod.i2n)) / 2
set wr_singlescale
set wr_vecnames
wrdata modulator.txt dbit cm1 cm2
.endc
.end
