ota1 supply rejection in the integrating phase

.include benches/ota1_fixture.sp

* the datasheet's 10 uA, with no shunt across the source
.param rsource=1e15

* integrating phase: Cs1 through its dac switch to a reference and through its
* virtual-ground switch to the input, Ci1 across, 0.5 pF load; the switches are held on
* from the rails through the 100 Ohm of a phase driver
renable vdd enable 100
rdisable disable vss 100
vrefp refp cm0 dc 0.4
rrefp refp vrefp 100
vrefn refn cm0 dc -0.4
rrefn refn vrefn 100
xs1p_ref vrefp s1p enable disable vdd vss tgate_in
xs1n_ref vrefn s1n enable disable vdd vss tgate_in
xs1p_vg t1p vgn enable disable vdd vss tgate_n
xs1n_vg t1n vgp enable disable vdd vss tgate_n
xcs1p t1p s1p sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 MF=1
xcs1n t1n s1n sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 MF=1
xci1p vgn outp sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xci1n vgp outn sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
clp outp vss 0.5p
cln outn vss 0.5p

.include benches/loads.sp
xloads s1p s1n t1p t1n outp outn vgn vgp vss vss vss vss vss vss vss vss vss vss vcmi vss loop_filter_loads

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

* 10 kH is as open over 40 clocks; 1 MH and more leave the first time step's matrix so badly
* scaled that the transient stops there in some mismatch samples
alter laid = 1e4
alter lfbp = 1e4
alter lfbn = 1e4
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

alter vtp acmag = 1
alter vtn acmag = 1
ac dec 10 1k 1meg
let gain = (v(outp) - v(outn))/(v(inp) - v(inn))
set first = $curplot

* input-referred: the differential source at the pins that gives the same output
alter vtp acmag = 0
alter vtn acmag = 0
alter vsup acmag = 1
ac dec 10 1k 1meg
let error = (v(outp) - v(outn))/{$first}.gain - (v(inp) - v(inn))
let rejection = -db(error)
meas ac vdd_rejection find rejection at=40k
set psrr_vdd_db = $&vdd_rejection

alter vsup acmag = 0
alter vgnd acmag = 1
ac dec 10 1k 1meg
let error = (v(outp) - v(outn))/{$first}.gain - (v(inp) - v(inn))
let rejection = -db(error)
meas ac vss_rejection find rejection at=40k
let psrr_vss_db = vss_rejection

let psrr_vdd_db = $psrr_vdd_db
print psrr_vdd_db psrr_vss_db
.endc
.end
