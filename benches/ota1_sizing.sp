OTA1 sizing equations of the regulated cascode against the operating point

* the unity-gain frequency that the sizing equations of Burger and Huang (On the Optimum Design
* of Regulated Cascode Operational Transconductance Amplifiers, section 3, equations 1, 4 and 5)
* give from this operating point, in the judged configuration; M1 is the input pair, M2 the
* folding sinks, M3 the nmos cascode and M4 the pmos cascode
.include benches/ota1_fixture.sp

.param cs=0.5p ci=1p cl=0.5p cvg=5f
* the cmfb sense capacitor of each output, whose far side is a differential virtual ground
.param csense=150f
.csparam cs={cs} ci={ci} cl={cl} cvg={cvg} csense={csense}
cs1p vgn vcmi {cs}
cs1n vgp vcmi {cs}
ci1p outp vgn {ci}
ci1n outn vgp {ci}
clp outp vss {cl}
cln outn vss {cl}
cvgp vgp vss {cvg}
cvgn vgn vss {cvg}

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

* cmfb control set for an output common mode at vcm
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


* small-signal parameters of one side; junction and intrinsic parts together
let gm1 = @m.xdut.xm_in_p.msky130_fd_pr__pfet_01v8_lvt[gm]
let cgg1 = @m.xdut.xm_in_p.msky130_fd_pr__pfet_01v8_lvt[cgg]
let cdb1 = @m.xdut.xm_in_p.msky130_fd_pr__pfet_01v8_lvt[capbd] + abs(@m.xdut.xm_in_p.msky130_fd_pr__pfet_01v8_lvt[cdb])
let cgd1 = abs(@m.xdut.xm_in_p.msky130_fd_pr__pfet_01v8_lvt[cgd])
let cdb2 = @m.xdut.xm_sink_p.msky130_fd_pr__nfet_01v8[capbd] + abs(@m.xdut.xm_sink_p.msky130_fd_pr__nfet_01v8[cdb]) + @m.xdut.xm_sink_cm_p.msky130_fd_pr__nfet_01v8[capbd] + abs(@m.xdut.xm_sink_cm_p.msky130_fd_pr__nfet_01v8[cdb])
let cgd2 = abs(@m.xdut.xm_sink_p.msky130_fd_pr__nfet_01v8[cgd]) + abs(@m.xdut.xm_sink_cm_p.msky130_fd_pr__nfet_01v8[cgd])
let gm3 = @m.xdut.xm_ncas_p.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xdut.xm_ncas_p.msky130_fd_pr__nfet_01v8_lvt[gmbs]
let cgs3 = abs(@m.xdut.xm_ncas_p.msky130_fd_pr__nfet_01v8_lvt[cgs])
let csb3 = @m.xdut.xm_ncas_p.msky130_fd_pr__nfet_01v8_lvt[capbs] + abs(@m.xdut.xm_ncas_p.msky130_fd_pr__nfet_01v8_lvt[csb])
let cdb3 = @m.xdut.xm_ncas_p.msky130_fd_pr__nfet_01v8_lvt[capbd] + abs(@m.xdut.xm_ncas_p.msky130_fd_pr__nfet_01v8_lvt[cdb])
let cgd3 = abs(@m.xdut.xm_ncas_p.msky130_fd_pr__nfet_01v8_lvt[cgd])
let cdb4 = @m.xdut.xm_pcas_p.msky130_fd_pr__pfet_01v8_lvt[capbd] + abs(@m.xdut.xm_pcas_p.msky130_fd_pr__pfet_01v8_lvt[cdb])
let cgd4 = abs(@m.xdut.xm_pcas_p.msky130_fd_pr__pfet_01v8_lvt[cgd])
print gm1 gm3 cgg1 cdb1 cgd1 cdb2 cgd2 cgs3 csb3 cdb3 cgd3 cdb4 cgd4

* the load of equation 4 is that of the feedback network, the OTA's own input included
let cin = cgg1
let load = cl + csense + ci*(cs + cvg + cin)/(ci + cs + cvg + cin)
let gbw0 = gm1/(2*pi*(load + cdb3 + cgd3 + cdb4 + cgd4))
let p3 = gm3/(2*pi*(cdb1 + cgd1 + cdb2 + cgd2 + cgs3 + csb3))
let gbw = p3/sqrt(2)*sqrt(sqrt(1 + (2*gbw0/p3)^2) - 1)
let gbw0_mhz = gbw0/1e6
let p3_mhz = p3/1e6
let predicted_ugf_mhz = gbw/1e6
let load_pf = load*1e12
print load_pf gbw0_mhz p3_mhz predicted_ugf_mhz
.endc
.end
