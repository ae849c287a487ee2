ota1 open-loop gain and loop gain in the integrating phase

.include benches/ota1_fixture.sp

* integrating phase: Cs1 to the reference side, Ci1 across, 0.5 pF load
cs1p vgn vcmi 0.5p
cs1n vgp vcmi 0.5p
ci1p outp vgn 1p
ci1n outn vgp 1p
clp outp vss 0.5p
cln outn vss 0.5p
cvgp vgp vss 5f
cvgn vgn vss 5f

* gear, so that the clocked transient of an amplifier whose loops have failed (railed or
* ringing outputs) still ends and the deck reports its gain; on a working amplifier the
* figures are those of the trapezoidal rule
.option method=gear

.save v(outp) v(outn) v(vgp) v(vgn) v(inp) v(inn) v(xdut.cmfb) v(vbn) v(vcm) v(vcmi) v(offset) i(vtp) i(vtn)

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

* start the transient near its equilibrium, or the floating inputs keep a wrong common mode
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

* 1e12 H stalls the first time steps, and 1 MH is as open over 40 clocks
alter laid = 1e6
alter lfbp = 1e6
alter lfbn = 1e6
tran 0.5n 7714.84n
let cm = (v(outp) + v(outn))/2
meas tran ctrl_tran find v(xdut.cmfb) at=7710n
let input_cm = (v(inp) + v(inn))/2
meas tran cm_tran find cm at=7710n
meas tran input_cm_tran find input_cm at=7710n
let shift = cm_tran - input_cm_tran
set ctrl_tran = $&ctrl_tran
set cm_tran = $&cm_tran
set shift = $&shift
set input_cm_tran = $&input_cm_tran
alter vaid dc = $ctrl_tran

* the inputs float in the transient, so the level shift takes their common mode from it
alter vshp dc = $shift
alter vshn dc = $shift
alter laid = 1e12
alter lfbp = 1e12
alter lfbn = 1e12

op
let cm_op = (v(outp) + v(outn))/2
let aid_cm_delta_mv = 1000*abs(cm_op - $cm_tran)
let aid_ctrl_delta_mv = 1000*abs(v(xdut.cmfb) - $ctrl_tran)
set aid_cm_delta_mv = $&aid_cm_delta_mv
set aid_ctrl_delta_mv = $&aid_ctrl_delta_mv

alter vtp acmag = 1
alter vtn acmag = 1
ac dec 20 1 10g
let gain = (v(outp) - v(outn))/(v(inp) - v(inn))
let tv = -(v(vgp) - v(vgn))/(v(inp) - v(inn))
let gain_mag = abs(gain)
let bode_db = db(gain)
let bode_phase = 180/pi*cph(gain)
set wr_singlescale
set wr_vecnames
wrdata ota1_bode.txt bode_db bode_phase
let dc_gain_db = db(gain[0])
set dc_gain_db = $&dc_gain_db

* a broken amplifier may never cross unity, and then has no ugf or phase margin to print
let gain_crosses = (gain_mag[0] gt 1) and (vecmin(gain_mag) lt 1)
set gain_crosses = $&gain_crosses
if $gain_crosses
  meas ac ugf when gain_mag=1 fall=1
  let ugf_mhz = ugf/1e6
  set ugf_mhz = $&ugf_mhz
end
set first = $curplot

alter vtp acmag = 0
alter vtn acmag = 0
alter itp acmag = 1
alter itn acmag = 1
ac dec 20 1 10g
let id = (i(vtp) - i(vtn))/2
let ti = -(1 + id)/id
let loop = ({$first}.tv*ti - 1)/({$first}.tv + ti + 2)
let beta = loop/{$first}.gain
meas ac beta_1meg find beta at=1meg
let loop_mag = abs(loop)
let loop_phase = 180/pi*cph(loop)
let loop_crosses = (loop_mag[0] gt 1) and (vecmin(loop_mag) lt 1)
set loop_crosses = $&loop_crosses
if $loop_crosses
  meas ac crossover when loop_mag=1 fall=1
  meas ac crossover_phase find loop_phase at=crossover
  let phase_margin_deg = 180 + crossover_phase
  let crossover_mhz = crossover/1e6
  set phase_margin_deg = $&phase_margin_deg
  set crossover_mhz = $&crossover_mhz
end
set feedback_factor = $&beta_1meg

alter itp acmag = 0
alter itn acmag = 0
alter vtp acmag = 1
alter vtn acmag = 1
alter laid = 1e13
alter lfbp = 1e13
alter lfbn = 1e13
ac dec 20 1 10
let gain10 = (v(outp) - v(outn))/(v(inp) - v(inn))
let aid_gain_shift_db = db(gain10[0]) - $dc_gain_db

let dc_gain_db = $dc_gain_db
let feedback_factor = $feedback_factor
let aid_cm_delta_mv = $aid_cm_delta_mv
let aid_ctrl_delta_mv = $aid_ctrl_delta_mv
let input_cm = $input_cm_tran
print dc_gain_db feedback_factor
if $gain_crosses
  let ugf_mhz = $ugf_mhz
  print ugf_mhz
end
if $loop_crosses
  let phase_margin_deg = $phase_margin_deg
  let crossover_mhz = $crossover_mhz
  print phase_margin_deg crossover_mhz
end
print aid_cm_delta_mv aid_ctrl_delta_mv aid_gain_shift_db input_cm
.endc
.end
