bendsm integrator 1, largest opposite step after i1 = +-0.75

* d is driven by the bench and a reset through kit switches holds i1 at 0 until
* clock 30, which takes i1 to 0.75 (x = 0.5, v = -1); clock 31 steps it by 0.855
* of full scale the other way (x = -0.71, v = +1); sense = -1 mirrors it all
.param period=195.3125n start=1u sense=1
.param dlow={vdd*(1 - sense)/2} dhigh={vdd*(1 + sense)/2}
.include ../circuits/modulator.spice
.include benches/loads.sp

vsup sup 0 pwl(0 0 0.5u {vdd})
rsup sup vdd 0.5
vcm0 cm0 0 pwl(0 0 0.5u {vdd/2})
rcm cm0 vcm 100
vrp0 rp0 0 pwl(0 0 0.5u {vdd/2 + 0.4})
rrp rp0 vrefp 100
vrn0 rn0 0 pwl(0 0 0.5u {vdd/2 - 0.4})
rrn rn0 vrefn 100
ibias vdd iref 10u
rbias vdd iref 10meg

vxp0 xp0 0 pwl(0 0 0.5u {vdd/2} {start + 29.75*period} {vdd/2} {start + 29.75*period + 1n} {vdd/2 + sense*0.2}
+ {start + 30.75*period} {vdd/2 + sense*0.2} {start + 30.75*period + 1n} {vdd/2 - sense*0.284}
+ {start + 31.75*period} {vdd/2 - sense*0.284} {start + 31.75*period + 1n} {vdd/2})
rxp xp0 xp 200
vxn0 xn0 0 pwl(0 0 0.5u {vdd/2} {start + 29.75*period} {vdd/2} {start + 29.75*period + 1n} {vdd/2 - sense*0.2}
+ {start + 30.75*period} {vdd/2 - sense*0.2} {start + 30.75*period + 1n} {vdd/2 + sense*0.284}
+ {start + 31.75*period} {vdd/2 + sense*0.284} {start + 31.75*period + 1n} {vdd/2})
rxn xn0 xn 200

vclk0 clk0 0 pulse(0 {vdd} {start} 1n 1n {period/2 - 1n} {period})
rclk clk0 clk 100
* d moves a quarter period into phi1, while both dac switches are off. At 1.62 V phi2e
* falls 7 ns after clk, so an edge just after clk would leak the next bit into the last transfer.
vd0 d0 0 pulse({dlow} {dhigh} {start + 3.25*period} 1n 1n {2*period - 2n} {4*period})
rd d0 d 1k

* reset released in phi1 of clock 30, while OTA1 holds
vrst0 rst0 0 pwl(0 0 0.5u {vdd} {start + 30.25*period} {vdd} {start + 30.25*period + 1n} 0)
rrst rst0 rst 100
vrstn0 rstn0 0 pwl(0 0 0.5u 0 {start + 30.25*period} 0 {start + 30.25*period + 1n} {vdd})
rrstn rstn0 rst_n 100

* the reset feeds i1 back to the virtual grounds around vcmi, so the OTA1 inputs start
* at vcmi as in the modulator; a plain short across ci1 would leave them at the output
* common mode, 0.3 V higher at 1.62 V, for some ten clocks after release
bshiftp shiftp 0 v = v(xloop.vcmi) + (v(i1p) - v(i1n)) / 2
bshiftn shiftn 0 v = v(xloop.vcmi) - (v(i1p) - v(i1n)) / 2
xrstp vg1p shiftp rst rst_n vdd 0 tgate_n
xrstn vg1n shiftn rst rst_n vdd 0 tgate_n

xloop xp xn vrefp vrefn vcm iref clk 0 d i1p i1n i2p i2n vg1p vg1n sump sumn latch vdd 0 loop_filter
xloads xloop.xint1.s1p xloop.xint1.s1n xloop.xint1.t1p xloop.xint1.t1n i1p i1n vg1p vg1n
+ xloop.xint2.s2p xloop.xint2.s2n i2p i2n xloop.xint2.vg2p xloop.xint2.vg2n xloop.xsum.sbp xloop.xsum.sbn
+ sump sumn xloop.vcmi 0 loop_filter_loads
* the comparator's input load on the summing nodes
xcmp sump sumn latch dq dq_n dport vdd 0 comparator

.save v(i1p) v(i1n) v(i2p) v(i2n) v(xloop.phi1e) v(sump) v(sumn) v(vg1p) v(vg1n) v(xloop.vcmi)
.csparam start={start} supply={vdd}
.tran 2n {start + 33*period}

* the floating virtual grounds hold their charge to about 2e-4 of the step at the default
* reltol and 2e-5 at 1e-4, which is the size of the settling error itself
.option reltol=3e-5

.control
foreach sense 1 -1
  alterparam sense = $sense
  alterparam period = 195.3125n
  reset
  run
  let i1 = v(i1p) - v(i1n)
  let i2 = v(i2p) - v(i2n)
  let sum = v(sump) - v(sumn)
  let hold = start + 31 * 195.3125e-9
  let after = start + 32 * 195.3125e-9 - 3e-9
  let later = start + 32 * 195.3125e-9
  let half = supply / 2

  * start state 5 ns before the hold phase ends, clear of the phi1e edge
  meas tran hold_end when v(xloop.phi1e)=$&half fall=1 td=$&hold
  let held = hold_end - 5e-9
  meas tran i1_before find i1 at=$&held
  let vgcm = (v(vg1p) + v(vg1n)) / 2 - v(xloop.vcmi)
  meas tran vg_offset find vgcm at=$&held
  meas tran i1_after find i1 at=$&after
  meas tran phi1e_fall when v(xloop.phi1e)=$&half fall=1 td=$&later
  let early = phi1e_fall - 10e-9
  meas tran i1_early find i1 at=$&early
  meas tran i1_late find i1 at=$&phi1e_fall
  meas tran i2_early find i2 at=$&early
  meas tran i2_late find i2 at=$&phi1e_fall
  meas tran sum_early find sum at=$&early
  meas tran sum_late find sum at=$&phi1e_fall
  let step = i1_after - i1_before
  let step_fs = step / 0.8
  let start_fs = i1_before / 0.8
  let offset_mv = 1e3 * vg_offset
  let ring1 = 1e3 * abs(i1_late - i1_early)
  let ring2 = 1e3 * abs(i2_late - i2_early)
  let ringsum = 1e3 * abs(sum_late - sum_early)
  set step = "$&step"
  set fast = "$&i1_after"
  set step_fs = "$&step_fs"
  set start_fs = "$&start_fs"
  set offset_mv = "$&offset_mv"
  set ring1 = "$&ring1"
  set ring2 = "$&ring2"
  set ringsum = "$&ringsum"

  alterparam period = 781.25n
  reset
  run
  let i1 = v(i1p) - v(i1n)
  let after = start + 32 * 781.25e-9 - 3e-9
  meas tran i1_settled find i1 at=$&after
  let error = abs($fast - i1_settled) / abs($step)
  if $sense > 0
    echo "settling_error_up = $&error"
    echo "start_up_fs = $start_fs"
    echo "step_up_fs = $step_fs"
    echo "vg_cm_offset_up_mv = $offset_mv"
    echo "c1_tap_drift_up_mv = $ring1"
    echo "c2_tap_drift_up_mv = $ring2"
    echo "sum_drift_up_mv = $ringsum"
  else
    echo "settling_error_down = $&error"
    echo "start_down_fs = $start_fs"
    echo "step_down_fs = $step_fs"
    echo "vg_cm_offset_down_mv = $offset_mv"
    echo "c1_tap_drift_down_mv = $ring1"
    echo "c2_tap_drift_down_mv = $ring2"
    echo "sum_drift_down_mv = $ringsum"
  end
end
.endc
.end
