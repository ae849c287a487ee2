bias generator: outputs, set points, supply current and start-up

.param tslow=1u tfast=100n

* ranges that the blocks need
* vcmi low edge keeps the input pairs saturated at ff_hot, high edge leaves each tail 0.3 V at ss_cold
.csparam vcmi_low=0.18
.csparam vcmi_high=0.62
* n set point low edge keeps the sinks saturated at ss_hot, high edge keeps their cascodes saturated at an output of vdd/2 - 0.3 V
.csparam n_setpoint_low=0.17
.csparam n_setpoint_high=0.39
* p set point low edge keeps the top sources saturated at ss_hot, high edge keeps their cascodes saturated at vdd/2 + 0.3 V
.csparam p_setpoint_low=0.16
.csparam p_setpoint_high=0.34

* supply ramps
vdda vdda 0 pwl(0 0 {tslow} {vdd})
vddb vddb 0 pwl(0 0 {tfast} {vdd})
vddc vddc 0 {vdd}
vddd vddd 0 {vdd}
vddr vddr 0 pwl(0 0 {tslow} {vdd})

* bench current into iref, on with the supply
ia vdda irefa pwl(0 0 {tslow} 10u)
ra vdda irefa 10meg
ib vddb irefb pwl(0 0 {tfast} 10u)
rb vddb irefb 10meg
ic vddc irefc 10u
rc vddc irefc 10meg
id vddd irefd 10u
rd vddd irefd 10meg

xa irefa vbna vbnca vbpa vbpca vcmia vdda 0 bias
xb irefb vbnb vbncb vbpb vbpcb vcmib vddb 0 bias
xc irefc vbnc vbncc vbpc vbpcc vcmic vddc 0 bias
xd irefd vbnd vbncd vbpd vbpcd vcmid vddd 0 bias

* gate loads of the blocks
cla1 vbna 0 0.5p
cla2 vbnca 0 0.5p
cla3 vbpa vdda 0.5p
cla4 vbpca vdda 0.5p
clb1 vbnb 0 0.5p
clb2 vbncb 0 0.5p
clb3 vbpb vddb 0.5p
clb4 vbpcb vddb 0.5p

* switch charge on vcmi, 5 uA average each way
iloadc vcmic 0 pulse(0 25u 10u 1n 1n 38n 195.3125n)
iloadd 0 vcmid pulse(0 25u 10u 1n 1n 38n 195.3125n)

* set point replicas at 5 uA
xrn rnmid vbna 0 0 sky130_fd_pr__nfet_01v8 l=1 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrnc rnd vbnca rnmid 0 sky130_fd_pr__nfet_01v8 l=0.5 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
rrn rnd rnsup 1k
vrn rnsup 0 0.9
xrp rpmid vbpa vddr vddr sky130_fd_pr__pfet_01v8 l=1 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xrpc rpd vbpca rpmid vddr sky130_fd_pr__pfet_01v8_lvt l=0.5 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
rrp rpd rpsup 1k
vrp rpsup 0 0.9

.control
set num_threads=1
save v(vbna) v(vbnca) v(vbpa) v(vbpca) v(vcmia) v(vbnb) v(vbncb) v(vbpb) v(vbpcb) v(vcmib) v(vcmic) v(vcmid) v(rnmid) v(rpmid) v(vdda) i(vdda)
tran 2n 20u 0 2n

* final values
meas tran vbn_v find v(vbna) at=20u
meas tran vbnc_v find v(vbnca) at=20u
meas tran vbp_v find v(vbpa) at=20u
meas tran vbpc_v find v(vbpca) at=20u
meas tran vcmi_v find v(vcmia) at=20u
meas tran n_setpoint_v find v(rnmid) at=20u
meas tran rp_final find v(rpmid) at=20u
meas tran idd avg i(vdda) from=16u to=20u
let supply_ua = -idd * 1e6
let p_setpoint_v = v(vdda)[length(v(vdda)) - 1] - rp_final

* vcmi under pulsed switch charge
meas tran vsink avg v(vcmic) from=16u to=20u
meas tran vsource avg v(vcmid) from=16u to=20u
meas tran vsink_min min v(vcmic) from=16u to=20u
meas tran vsource_max max v(vcmid) from=16u to=20u
let vcmi_sink_mv = (vsink - vcmi_v) * 1000
let vcmi_source_mv = (vsource - vcmi_v) * 1000
let vcmi_ripple_mv = (vsource_max - vsink_min) * 1000

* start-up: last time any output is 10 mV or more from its final value
let startup_us = 0
foreach ramp a b
  foreach node vbn vbnc vbp vbpc vcmi
    let trace = v({$node}{$ramp})
    let final = trace[length(trace) - 1]
    let error = abs(trace - final)
    let index = length(error) - 1
    while index > 0
      if error[index] > 0.01
        break
      end
      let index = index - 1
    end
    let settled = time[index] * 1e6
    if settled > startup_us
      let startup_us = settled
    end
  end
end

* nearest range edge, negative outside
let vcmi_margin = min(vcmi_v - vcmi_low, vcmi_high - vcmi_v)
let n_margin = min(n_setpoint_v - n_setpoint_low, n_setpoint_high - n_setpoint_v)
let p_margin = min(p_setpoint_v - p_setpoint_low, p_setpoint_high - p_setpoint_v)
let range_margin_mv = 1000 * min(vcmi_margin, min(n_margin, p_margin))

print vbn_v vbnc_v vbp_v vbpc_v vcmi_v supply_ua n_setpoint_v p_setpoint_v startup_us range_margin_mv
print vcmi_sink_mv vcmi_source_mv vcmi_ripple_mv
.endc
.end
