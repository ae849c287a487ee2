* supplies and bias
.param period=195.3125n acvdd=0 acvss=0 aid=1e12 input_cm_offset=0 rsource=10meg
vsup sup 0 dc {vdd} ac {acvdd}
rsup sup vdd 0.5
vgnd vss 0 dc 0 ac {acvss}
vcm0 cm0 0 {vdd/2}
rcm cm0 vcm 100
ibias vdd iref 10u
rbias vdd iref {rsource}
xbias iref vbn vbnc vbp vbpc vcmi vdd vss bias

* two-phase clock starting in phi2, 4 ns non-overlap; .op and .ac see the dc values
vphi1 phi1s 0 dc 0 pulse(0 {vdd} {period/2 + 2n} 1n 1n {period/2 - 6n} {period})
vphi1n phi1ns 0 dc {vdd} pulse({vdd} 0 {period/2 + 2n} 1n 1n {period/2 - 6n} {period})
vphi2 phi2s 0 dc {vdd} pulse({vdd} 0 {period/2 - 3n} 1n 1n {period/2 + 4n} {period})
vphi2n phi2ns 0 dc 0 pulse(0 {vdd} {period/2 - 3n} 1n 1n {period/2 + 4n} {period})
rphi1 phi1s phi1 100
rphi1n phi1ns phi1_n 100
rphi2 phi2s phi2 100
rphi2n phi2ns phi2_n 100

xdut inp inn outp outn vcm vbn vbnc vbp vbpc phi1 phi1_n phi2 phi2_n vss vdd vss ota1

* cmfb control held for .op and .ac at the value the clocked transient reached
laid xdut.cmfb aidc {aid}
vaid aidc 0 dc 0.6

* loop break at the inputs, differential voltage and current injection
vtp inp vgp dc 0 ac 0
vtn inn vgn dc 0 ac 0 180
itp 0 vgp dc 0 ac 0
itn 0 vgn dc 0 ac 0 180

* input common mode moved from vcmi by input_cm_offset, read back by the control section
voffset offset 0 dc {input_cm_offset}
roffset offset 0 1k

* differential dc feedback, level-shifted so that the inputs sit at vcmi
lfbp outp fbp {aid}
vshp fbp vgn dc 0.4
lfbn outn fbn {aid}
vshn fbn vgp dc 0.4
