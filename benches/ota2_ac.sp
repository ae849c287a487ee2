second integrator: return ratios of the main and cmfb loops in both phases

.param period=195.3125n step=0 step_start=0
.include benches/ota2_fixture.sp

* the floating virtual grounds and cmfb node need a tighter reltol than the default to keep their charge
.option reltol=1e-4

.control
set num_threads=1
save vdd outp outn inp inn dut_outp dut_outn xdut.cmfb xdut.cmfb_gate i(vinjp) i(vinjn) i(vinjc)

* clocked start
tran 0.5n 7.8125u
let out_cm = (v(outp)+v(outn))/2
let shift_p = v(outp)-v(inn)
let shift_n = v(outn)-v(inp)
let tlast = 39*195.3125n
let tint = tlast + 94n
let tend = tlast + 195.3125n
meas tran supply find v(vdd) at=$&tint
meas tran cm_last avg out_cm from=$&tlast to=$&tend
meas tran ctrl_last avg v(xdut.cmfb_gate) from=$&tlast to=$&tend
meas tran shiftp_int find shift_p at=$&tint
meas tran shiftn_int find shift_n at=$&tint
meas tran shiftp_hold find shift_p at=$&tend
meas tran shiftn_hold find shift_n at=$&tend
set supply = $&supply
set cm_last = $&cm_last
set ctrl_last = $&ctrl_last
set shiftp_int = $&shiftp_int
set shiftn_int = $&shiftn_int
set shiftp_hold = $&shiftp_hold
set shiftn_hold = $&shiftn_hold

define tian(tv, ti) (tv*ti - 1)/(tv + ti + 2)
foreach element lhold lfbp lfbn
  alter $element = 1e12
end
foreach element rhold rfbp rfbn
  alter $element = 1m
end
alter r.xdut.rcmfb resistance = 1e15

* integrating phase
alter vphi1 dc = $supply
alter vphi1n dc = 0
alter vphi1e dc = $supply
alter vphi2 dc = 0
alter vphi2n dc = $supply
alter vphi2e dc = 0
alter vfbp dc = $shiftp_int
alter vfbn dc = $shiftn_int

* dc aid, with one secant step on the held control voltage
alter vhold dc = $ctrl_last
op
let cm_first = (v(outp)+v(outn))/2
set cm_first = "$&cm_first"
let ctrl_step = $ctrl_last + 1e-5
alter vhold dc = $&ctrl_step
op
let ctrl_held = $ctrl_last + 1e-5*($cm_last - $cm_first)/((v(outp)+v(outn))/2 - $cm_first)
set ctrl_held = "$&ctrl_held"
alter vhold dc = $ctrl_held
op
let aid_cm_delta_mv = abs(1000*((v(outp)+v(outn))/2 - $cm_last))
let aid_ctrl_delta_mv = abs(1000*(v(xdut.cmfb_gate) - $ctrl_last))
print aid_cm_delta_mv aid_ctrl_delta_mv

* main loop, differential voltage then current injection
alter vinjp acmag = 1
alter vinjn acmag = 1
ac dec 20 1 10g
let tv = -(v(dut_outp)-v(dut_outn))/(v(outp)-v(outn))
set main_v = "$curplot"
alter vinjp acmag = 0
alter vinjn acmag = 0
alter iinjp acmag = 1
alter iinjn acmag = 1
ac dec 20 1 10g
let ti = (2 + i(vinjp) + i(vinjn))/(-i(vinjp) - i(vinjn))
set main_i = "$curplot"
alter iinjp acmag = 0
alter iinjn acmag = 0

* open-loop gain at the input pins, driven through Cs2
alter vrefp acmag = 1
alter vrefn acmag = 1
ac dec 20 1 10g
let gain = (v(dut_outp)-v(dut_outn))/(v(inp)-v(inn))
set open_loop = "$curplot"
alter vrefp acmag = 0
alter vrefn acmag = 0

* cmfb loop across the opened strap
alter vinjc acmag = 1
ac dec 20 1 10g
let tv = -v(xdut.cmfb)/v(xdut.cmfb_gate)
set cmfb_v = "$curplot"
alter vinjc acmag = 0
alter iinjc acmag = 1
ac dec 20 1 10g
let ti = (1 + i(vinjc))/(-i(vinjc))
set cmfb_i = "$curplot"
alter iinjc acmag = 0

let gain_db = db({$open_loop}.gain)
let loop = tian({$main_v}.tv, {$main_i}.ti)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
let cm_loop = tian({$cmfb_v}.tv, {$cmfb_i}.ti)
let cm_loop_db = db(cm_loop)
let cm_loop_phase = 180/pi*cph(cm_loop)
meas ac dc_gain_db find gain_db at=10
meas ac ugf when gain_db=0 fall=1
meas ac main_crossover when loop_db=0 fall=1
meas ac main_phase find loop_phase at=main_crossover
meas ac cmfb_crossover when cm_loop_db=0 fall=1
meas ac cmfb_phase find cm_loop_phase at=cmfb_crossover
let ugf_mhz = ugf/1e6
let phase_margin_deg = 180 + main_phase
let cmfb_phase_margin_deg = 180 + cmfb_phase
print dc_gain_db ugf_mhz phase_margin_deg cmfb_phase_margin_deg

* hold phase
alter vphi1 dc = 0
alter vphi1n dc = $supply
alter vphi1e dc = 0
alter vphi2 dc = $supply
alter vphi2n dc = 0
alter vphi2e dc = $supply
alter vfbp dc = $shiftp_hold
alter vfbn dc = $shiftn_hold
op
let hold_aid_cm_delta_mv = abs(1000*((v(outp)+v(outn))/2 - $cm_last))
print hold_aid_cm_delta_mv

alter vinjp acmag = 1
alter vinjn acmag = 1
ac dec 20 1 10g
let tv = -(v(dut_outp)-v(dut_outn))/(v(outp)-v(outn))
set main_v = "$curplot"
alter vinjp acmag = 0
alter vinjn acmag = 0
alter iinjp acmag = 1
alter iinjn acmag = 1
ac dec 20 1 10g
let ti = (2 + i(vinjp) + i(vinjn))/(-i(vinjp) - i(vinjn))
set main_i = "$curplot"
alter iinjp acmag = 0
alter iinjn acmag = 0
alter vinjc acmag = 1
ac dec 20 1 10g
let tv = -v(xdut.cmfb)/v(xdut.cmfb_gate)
set cmfb_v = "$curplot"
alter vinjc acmag = 0
alter iinjc acmag = 1
ac dec 20 1 10g
let ti = (1 + i(vinjc))/(-i(vinjc))
set cmfb_i = "$curplot"

let loop = tian({$main_v}.tv, {$main_i}.ti)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
let cm_loop = tian({$cmfb_v}.tv, {$cmfb_i}.ti)
let cm_loop_db = db(cm_loop)
let cm_loop_phase = 180/pi*cph(cm_loop)
meas ac hold_main_crossover when loop_db=0 fall=1
meas ac hold_main_phase find loop_phase at=hold_main_crossover
meas ac hold_cmfb_crossover when cm_loop_db=0 fall=1
meas ac hold_cmfb_phase find cm_loop_phase at=hold_cmfb_crossover
let hold_main_phase_margin_deg = 180 + hold_main_phase
let hold_cmfb_phase_margin_deg = 180 + hold_cmfb_phase
let hold_phase_margin_deg = min(hold_main_phase_margin_deg, hold_cmfb_phase_margin_deg)
print hold_main_phase_margin_deg hold_cmfb_phase_margin_deg hold_phase_margin_deg
.endc
.end
