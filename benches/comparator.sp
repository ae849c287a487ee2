comparator: offset by bisection, and decision time at 1 mV overdrive, at the loop's own clock timing

.param period=195.3125n start=20n
.include ../circuits/modulator.spice

* supplies, the comparator on its own source for its current
vsup vdd 0 {vdd}
vcmp vdd_cmp 0 {vdd}
vvcm vcm_source 0 {vdd/2}
rvcm vcm_source vcm 100

* 5.12 MHz clock into the loop's own clock generator; phi1 is clk high, latch rises
* about 4.5 ns after clk falls
vclk clk_source 0 pulse(0 {vdd} {start} 1n 1n {period/2 - 1n} {period})
rclk clk_source clk 100
xclk clk v phi1 phi1_n phi1e phi1e_n phi2 phi2_n phi2e phi2e_n latch dacp dacp_n dacn dacn_n vdd 0 clkgen

* gate loads of the loop's other switches, so that the clock edges keep the loop's timing
xload_phi1_a vcm load_phi1_a phi1 phi1_n vdd 0 tgate_in
xload_phi1_b vcm load_phi1_b phi1 phi1_n vdd 0 tgate_in
xload_phi1_c vcm load_phi1_c phi1 phi1_n vdd 0 tgate_mid
xload_phi1_d vcm load_phi1_d phi1 phi1_n vdd 0 tgate_mid
xload_phi1_e vcm load_phi1_e phi1 phi1_n vdd 0 tgate_mid
xload_phi1_f vcm load_phi1_f phi1 phi1_n vdd 0 tgate_mid
xload_phi2_a vcm load_phi2_a phi2 phi2_n vdd 0 tgate_mid
xload_phi2_b vcm load_phi2_b phi2 phi2_n vdd 0 tgate_mid
xload_phi2_c vcm load_phi2_c phi2 phi2_n vdd 0 tgate_mid
xload_phi2_d vcm load_phi2_d phi2 phi2_n vdd 0 tgate_mid
xload_phi1e_a vcm load_phi1e_a phi1e phi1e_n vdd 0 tgate_n
xload_phi1e_b vcm load_phi1e_b phi1e phi1e_n vdd 0 tgate_n
xload_phi1e_c vcm load_phi1e_c phi1e phi1e_n vdd 0 tgate_ns
xload_phi1e_d vcm load_phi1e_d phi1e phi1e_n vdd 0 tgate_ns
xload_phi1e_e vcm load_phi1e_e phi1e phi1e_n vdd 0 tgate_ns
xload_phi1e_f vcm load_phi1e_f phi1e phi1e_n vdd 0 tgate_ns
xload_phi2e_a vcm load_phi2e_a phi2e phi2e_n vdd 0 tgate_n
xload_phi2e_b vcm load_phi2e_b phi2e phi2e_n vdd 0 tgate_n
xload_phi2e_c vcm load_phi2e_c phi2e phi2e_n vdd 0 tgate_ns
xload_phi2e_d vcm load_phi2e_d phi2e phi2e_n vdd 0 tgate_ns
xload_phi2e_e vcm load_phi2e_e phi2e phi2e_n vdd 0 tgate_ns
xload_phi2e_f vcm load_phi2e_f phi2e phi2e_n vdd 0 tgate_ns
xload_dacp_a vcm load_dacp_a dacp dacp_n vdd 0 tgate_in
xload_dacp_b vcm load_dacp_b dacp dacp_n vdd 0 tgate_in
xload_dacn_a vcm load_dacn_a dacn dacn_n vdd 0 tgate_in
xload_dacn_b vcm load_dacn_b dacn dacn_n vdd 0 tgate_in

* differential drive, changed in mid phi2: a level set between clocks for the offset,
* then a square of 1 mV about the offset
vsquare square 0 pulse(-1 1 {start + 150n} 1n 1n {period - 1n} {2*period})
vsquare_gain square_gain 0 dc 0
vcentre centre 0 dc 0
bdrive drive 0 v = v(square)*v(square_gain) + v(centre) + v(level)*v(level_trim) + v(common_trim)
vlevel_trim level_trim 0 dc 0
vcommon_trim common_trim 0 dc 0

* plate levels as in the loop, x at 0.2 V and i1 at +0.3 V for the first five decisions,
* then -0.3 V, with i2 cancelling them at the summing node; off during the bisection
vlevel level 0 pwl(0 1 {start + 150n + 4*period} 1 {start + 151n + 4*period} -1)
vlevel_gain level_gain 0 dc 0
bx_p source_xp 0 v = {vdd/2} + (v(drive) + 0.2*v(level_gain))/2
bx_n source_xn 0 v = {vdd/2} - (v(drive) + 0.2*v(level_gain))/2
bi1_p source_i1p 0 v = {vdd/2} + (v(drive) + 0.3*v(level)*v(level_gain))/2
bi1_n source_i1n 0 v = {vdd/2} - (v(drive) + 0.3*v(level)*v(level_gain))/2
bi2_p source_i2p 0 v = {vdd/2} + (v(drive) - (0.01 + 0.045*v(level))*v(level_gain))/2
bi2_n source_i2n 0 v = {vdd/2} - (v(drive) - (0.01 + 0.045*v(level))*v(level_gain))/2

* input through the bench impedance, integrator outputs with their load
rx_p source_xp xp 200
rx_n source_xn xn 200
ri1_p source_i1p i1p 100
ri1_n source_i1n i1n 100
ri2_p source_i2p i2p 100
ri2_n source_i2n i2n 100
ci1_p i1p 0 1p
ci1_n i1n 0 1p
ci2_p i2p 0 1p
ci2_n i2n 0 1p

xsum xp xn i1p i1n i2p i2n vcm sump sumn phi1 phi1_n phi2 phi2_n phi2e phi2e_n vdd 0 summer
xdut sump sumn latch v v_n d vdd_cmp 0 comparator
cport d 0 1p

* the default reltol steps across the latch's regeneration and leaves charge error on the
* floating summing nodes, and both flip decisions
.option reltol=1e-4

.control
set num_threads=1
save vdd latch v d sump sumn drive phi2e i(vcmp)

* offset by bisection of the drive, 15 mV either side, one decision a clock: the drive is
* set in mid phi2, the summing node tracks it in the next phi1 and the latch decides on it
let span = 15m
let lower = -span
let upper = span
let bracketed = 1
alter vcentre dc = $&lower
stop when time > 755.9375n
tran 0.1n 2.62u 0 2n
meas tran supply find v(vdd) at=10n
let half = supply/2
let difference = v(sump) - v(sumn)
meas tran edge when v(latch)=$&half rise=last
let before = edge - 0.1n
meas tran input_lower find difference at=$&before
if v(v)[length(v(v)) - 1] gt half
  let bracketed = 0
end
alter vcentre dc = $&upper
delete all
stop when time > 951.25n
resume
let difference = v(sump) - v(sumn)
meas tran edge when v(latch)=$&half rise=last
let before = edge - 0.1n
meas tran input_upper find difference at=$&before
if v(v)[length(v(v)) - 1] lt half
  let bracketed = 0
end
let network_gain = (input_upper - input_lower)/(upper - lower)
let pause = 951.25n
repeat 8
  let centre = (lower + upper)/2
  alter vcentre dc = $&centre
  let pause = pause + 195.3125n
  delete all
  stop when time > $&pause
  resume
  let difference = v(sump) - v(sumn)
  meas tran edge when v(latch)=$&half rise=last
  let before = edge - 0.1n
  meas tran input find difference at=$&before
  if v(v)[length(v(v)) - 1] gt half
    let upper = centre
    let input_upper = input
  else
    let lower = centre
    let input_lower = input
  end
end
delete all
resume
let offset = (input_lower + input_upper)/2
let offset_mv = 1000*offset
let source = (lower + upper)/2
* no offset where the span does not hold the flip
if bracketed gt 0.5
  print offset_mv network_gain
end
set gain = $&network_gain
set centre = $&source
set offset = $&offset

* plate levels on, drive at the offset: what the levels leave at the summing node
alter vlevel_gain dc = 1
alter vcentre dc = $centre
tran 0.05n 2.2u 0 0.5n
meas tran supply find v(vdd) at=10n
let half = supply/2
let difference = v(sump) - v(sumn)
meas tran edge_plus when v(latch)=$&half rise=4
meas tran edge_minus when v(latch)=$&half rise=8
let at_plus = edge_plus - 0.1n
let at_minus = edge_minus - 0.1n
meas tran rest_plus find difference at=$&at_plus
meas tran rest_minus find difference at=$&at_minus
let level_trim = -(rest_plus - rest_minus)/(2*($gain))
let common_trim = -(rest_plus + rest_minus - 2*($offset))/(2*($gain))
alter vlevel_trim dc = $&level_trim
alter vcommon_trim dc = $&common_trim

* decisions at 1 mV either side of the offset, clocks 3 to 10
let square_gain = 1m/($gain)
alter vsquare_gain dc = $&square_gain
tran 0.02n 2.2u 0 0.2n
meas tran supply find v(vdd) at=10n
let half = supply/2
let high = 0.9*supply
let low = 0.1*supply
let difference = v(sump) - v(sumn)
let decision_time_loop_ns = 0

* port edges, 10 to 90%, into the datasheet's 1 pF
meas tran port_rise trig v(d) val=$&low rise=1 targ v(d) val=$&high rise=1
meas tran port_fall trig v(d) val=$&high fall=1 targ v(d) val=$&low fall=1
let port_edge_ns = 1e9*max(port_rise, port_fall)
print port_edge_ns
let reset_margin_ns = 100
let overdrive_mv = 100
let wrong_decisions = 0
let measured = 0
meas tran edge when v(latch)=$&half rise=2
let after = edge + 20n
meas tran held find v(v) at=$&after
let previous = held
foreach clock 3 4 5 6 7 8 9 10
  meas tran edge when v(latch)=$&half rise=$clock
  let before = edge - 0.1n
  let after = edge + 20n
  meas tran sample find difference at=$&before
  meas tran held find v(v) at=$&after
  meas tran reset when v(phi2e)=$&half rise=1 from=$&edge
  let excess = sample - ($offset)
  let overdrive_mv = min(overdrive_mv, 1000*abs(excess))
  let mismatch = abs((excess gt 0) - (held gt half))
  let toggled = abs((held gt half) - (previous gt half))
  let previous = held
  if mismatch gt 0.5
    let wrong_decisions = wrong_decisions + 1
  end
  if toggled gt 0.5
    let measured = measured + 1
    if held gt half
      meas tran output when v(v)=$&high rise=1 from=$&edge
    else
      meas tran output when v(v)=$&low fall=1 from=$&edge
    end
    let decision_time_loop_ns = max(decision_time_loop_ns, 1e9*(output - edge))
    let reset_margin_ns = min(reset_margin_ns, 1e9*(reset - output))
  end
end
print overdrive_mv wrong_decisions
* no figure where no clock toggled v
if measured gt 0
  print decision_time_loop_ns reset_margin_ns
end

* average current of the comparator alone, preamplifier included
meas tran supply_current avg i(vcmp) from=390.625n to=2.1u
let supply_current_ua = -1e6*supply_current
print supply_current_ua
.endc
.end
