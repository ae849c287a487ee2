* supply, bench current, common mode
vsup vdd 0 {vdd}
iref vdd iref 10u
rref vdd iref 10meg
vvcm vcm_source 0 {vdd/2}
rvcm vcm_source vcm 100
xbias iref vbn vbnc vbp vbpc vcmi vdd 0 bias

* clocks
vphi1 phi1_source 0 pulse(0 {vdd} 1n 1n 1n 94n {period})
vphi1n phi1_n_source 0 pulse({vdd} 0 1n 1n 1n 94n {period})
vphi1e phi1e_source 0 pulse(0 {vdd} 1n 1n 1n 92.5n {period})
vphi2 phi2_source 0 pulse(0 {vdd} 100n 1n 1n 92n {period})
vphi2n phi2_n_source 0 pulse({vdd} 0 100n 1n 1n 92n {period})
vphi2e phi2e_source 0 pulse(0 {vdd} 100n 1n 1n 90.5n {period})
rphi1 phi1_source phi1 100
rphi1n phi1_n_source phi1_n 100
rphi1e phi1e_source phi1e 100
rphi2 phi2_source phi2 100
rphi2n phi2_n_source phi2_n 100
rphi2e phi2e_source phi2e 100

* integrator 1 outputs at rest, and the phi1 plate references that carry the gain test signal
vi1 i1_source 0 {vdd/2}
ri1p i1_source i1p 500
ri1n i1_source i1n 500
vrefp refp_source 0 dc {vdd/2} ac 0 pwl(0 {vdd/2} {step_start} {vdd/2} {step_start + 1n} {vdd/2 + step/2}
+ {step_start + period} {vdd/2 + step/2} {step_start + period + 1n} {vdd/2})
vrefn refn_source 0 dc {vdd/2} ac 0 180 pwl(0 {vdd/2} {step_start} {vdd/2} {step_start + 1n} {vdd/2 - step/2}
+ {step_start + period} {vdd/2 - step/2} {step_start + period + 1n} {vdd/2})
rrefp refp_source refp 500
rrefn refn_source refn 500

xdut inp inn dut_outp dut_outn vcm vbn vbnc vbp vbpc phi1 phi1_n phi2 phi2_n 0 vdd 0 ota2

* main loop break, the n side is reversed so that equal sources inject differentially
vinjp outp dut_outp dc 0 ac 0
vinjn dut_outn outn dc 0 ac 0
iinjp 0 dut_outp dc 0 ac 0
iinjn dut_outn 0 dc 0 ac 0

* cmfb loop break across the opened strap
vinjc xdut.cmfb_gate xdut.cmfb dc 0 ac 0
iinjc 0 xdut.cmfb dc 0 ac 0

* dc holds, 1 GOhm in the transient and 1e12 H (open at every analysed frequency) after it
lhold xdut.cmfb_gate hold_series 1m
rhold hold_series hold 1g
vhold hold 0 dc 0.73
lfbp outp fbp_series 1m
rfbp fbp_series fbp 1g
vfbp fbp inn dc 0.4
lfbn outn fbn_series 1m
rfbn fbn_series fbn 1g
vfbn fbn inp dc 0.4

* sampling capacitors Cs2, bottom plate on the integrator 1 side
xcs2p cs2_top_p cs2_bottom_p sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
xcs2n cs2_top_n cs2_bottom_n sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
xs1 i1p phi2 cs2_bottom_p 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2 i1p phi2_n cs2_bottom_p vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3 refp phi1 cs2_bottom_p 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs4 refp phi1_n cs2_bottom_p vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs5 cs2_top_p phi2e vcmi 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs6 cs2_top_p phi1e inp 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs7 i1n phi2 cs2_bottom_n 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs8 i1n phi2_n cs2_bottom_n vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs9 refn phi1 cs2_bottom_n 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs10 refn phi1_n cs2_bottom_n vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs11 cs2_top_n phi2e vcmi 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs12 cs2_top_n phi1e inn 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* integrating capacitors Ci2
xci2p inn outp sky130_fd_pr__cap_mim_m3_1 W=22.3 L=22.3 MF=1 m=1
xci2n inp outn sky130_fd_pr__cap_mim_m3_1 W=22.3 L=22.3 MF=1 m=1

* summing load C2 on a floating node, and Cg, in phi1
xs13 outp phi1 load_p 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs14 outp phi1_n load_p vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs15 outn phi1 load_n 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs16 outn phi1_n load_n vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc2p sum_p load_p sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
xc2n sum_n load_n sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
xc1xp sum_p vcm sky130_fd_pr__cap_mim_m3_1 W=4.5 L=4.5 MF=1 m=1
xc1xn sum_n vcm sky130_fd_pr__cap_mim_m3_1 W=4.5 L=4.5 MF=1 m=1
xcgp vcmi load_p sky130_fd_pr__cap_mim_m3_1 W=1.6 L=1.6 MF=1 m=1
xcgn vcmi load_n sky130_fd_pr__cap_mim_m3_1 W=1.6 L=1.6 MF=1 m=1
xs17 sum_p phi2e vcm 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs18 sum_n phi2e vcm 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwsp sum_p 0 5f
cwsn sum_n 0 5f
