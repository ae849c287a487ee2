OTA1 step response in the integrating phase, for slew rate and settling

.include benches/ota1_fixture.sp

* Cs is driven by the step from vcmi, so the output moves by step*cs/ci per side
.param cs=0.5p ci=1p cl=0.5p step=0.68 step_clock=30
estepp stepp vcmi pwlstep 0 1
estepn stepn vcmi pwlstep 0 -1
vpwlstep pwlstep 0 pwl(0 0 {step_clock*period + 2n} 0 {step_clock*period + 3n} {step}
+ {(step_clock + 2)*period + 2n} {step} {(step_clock + 2)*period + 3n} 0)
cs1p vgn stepp {cs}
cs1n vgp stepn {cs}
ci1p outp vgn {ci}
ci1n outn vgp {ci}
clp outp vss {cl}
cln outn vss {cl}
cvgp vgp vss 5f
cvgn vgn vss 5f

.save v(outp) v(outn) v(inp) v(inn) v(xdut.cmfb) v(vbn) v(vcm) v(vcmi) v(offset) v(pwlstep)

.control
op
let shift = v(vcm) - v(vcmi) - v(offset)
set shift = $&shift
alter vshp dc = $shift
alter vshn dc = $shift
set target = $&v(vcm)
let low = v(vbn) - 0.1
let high = v(vbn) + 0.1
set low = $&low
set high = $&high
repeat 24
  let middle = ($low + $high)/2
  set middle = $&middle
  alter vaid dc = $middle
  op
  if (v(outp) + v(outn))/2 > $target
    set low = $middle
  else
    set high = $middle
  end
end

alter laid = 1e6
alter lfbp = 1e6
alter lfbn = 1e6
* a first step below 0.5 ns stalls against the 1 MH aids at ss_hot
tran 0.5n 6.7u 5.5u 0.2n
let out = v(outp) - v(outn)
let slope = deriv(out)/1e6
let rise = 30*195.3125n
let fall = 32*195.3125n
let rise_end = rise + 60n
let fall_end = fall + 60n
meas tran slew_down min slope from=$&rise to=$&rise_end
meas tran slew_up max slope from=$&fall to=$&fall_end

* settling over the 80 ns that the loop leaves, against the value a phase later
let early = rise + 2n + 80n
let late = rise + 2n + 180n
meas tran out_before find out at=$&rise
meas tran out_early find out at=$&early
meas tran out_late find out at=$&late
let step_out = out_late - out_before
let settling_error = abs(out_early - out_late)/abs(step_out)
let slew_v_us = min(abs(slew_down), abs(slew_up))
print slew_v_us step_out settling_error
.endc
.end
