* bendsm modulator core

* integrator outputs i1 and i2 are the non-inverted ones, so each p-side sampling
* capacitor feeds its OTA's inn and the integrating capacitor runs from outp to inn;
* every MIM has its bottom plate (c1, the second node) on the driven side

.subckt integrator1 xp xn vrefp vrefn vcm vcmi i1p i1n i2p i2n vbn vbnc vbp vbpc preset
+ phi1 phi1_n phi1e phi1e_n phi2 phi2_n phi2e phi2e_n dacp dacp_n dacn dacn_n vg1p vg1n vdd vss
xota1 vg1n vg1p i1p i1n vcm vbn vbnc vbp vbpc phi1 phi1_n phi2 phi2_n preset vdd vss ota1

* sampling and dac, 0.5 pF
xs1p_in xp s1p phi1 phi1_n vdd vss tgate_in
xs1p_ref_p vrefp s1p dacp dacp_n vdd vss tgate_in
xs1p_ref_n vrefn s1p dacn dacn_n vdd vss tgate_in
xs1p_cm t1p vcmi phi1e phi1e_n vdd vss tgate_n
xs1p_vg t1p vg1p phi2e phi2e_n vdd vss tgate_n
xcs1p t1p s1p sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 MF=1

xs1n_in xn s1n phi1 phi1_n vdd vss tgate_in
xs1n_ref_p vrefn s1n dacp dacp_n vdd vss tgate_in
xs1n_ref_n vrefp s1n dacn dacn_n vdd vss tgate_in
xs1n_cm t1n vcmi phi1e phi1e_n vdd vss tgate_n
xs1n_vg t1n vg1n phi2e phi2e_n vdd vss tgate_n
xcs1n t1n s1n sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 MF=1

* integrating, 1 pF
xci1p vg1p i1p sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xci1n vg1n i1n sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1

* resonator, 6 fF, crossed into the other side's virtual ground so that g is negative
xsgp_in i2p sgp phi1 phi1_n vdd vss tgate_mid
xsgp_cm sgp vcm phi2 phi2_n vdd vss tgate_mid
xsgp_ref tgp vcmi phi1e phi1e_n vdd vss tgate_ns
xsgp_vg tgp vg1n phi2e phi2e_n vdd vss tgate_ns
xcgp tgp sgp sky130_fd_pr__cap_mim_m3_1 W=1.58 L=1.58 MF=1

xsgn_in i2n sgn phi1 phi1_n vdd vss tgate_mid
xsgn_cm sgn vcm phi2 phi2_n vdd vss tgate_mid
xsgn_ref tgn vcmi phi1e phi1e_n vdd vss tgate_ns
xsgn_vg tgn vg1p phi2e phi2e_n vdd vss tgate_ns
xcgn tgn sgn sky130_fd_pr__cap_mim_m3_1 W=1.58 L=1.58 MF=1
.ends

.subckt integrator2 i1p i1n i2p i2n vcm vcmi vbn vbnc vbp vbpc preset
+ phi1 phi1_n phi1e phi1e_n phi2 phi2_n phi2e phi2e_n vdd vss
xota2 vg2n vg2p i2p i2n vcm vbn vbnc vbp vbpc phi1 phi1_n phi2 phi2_n preset vdd vss ota2

* sampling, 0.1 pF
xs2p_in i1p s2p phi2 phi2_n vdd vss tgate_mid
xs2p_cm s2p vcm phi1 phi1_n vdd vss tgate_mid
xs2p_ref t2p vcmi phi2e phi2e_n vdd vss tgate_ns
xs2p_vg t2p vg2p phi1e phi1e_n vdd vss tgate_ns
xcs2p t2p s2p sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1

xs2n_in i1n s2n phi2 phi2_n vdd vss tgate_mid
xs2n_cm s2n vcm phi1 phi1_n vdd vss tgate_mid
xs2n_ref t2n vcmi phi2e phi2e_n vdd vss tgate_ns
xs2n_vg t2n vg2n phi1e phi1e_n vdd vss tgate_ns
xcs2n t2n s2n sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1

* integrating, 1 pF
xci2p vg2p i2p sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xci2n vg2n i2n sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
.ends

* passive summing at the comparator, 10 fF : 30 fF : 200 fF, tracking in phi1, reset in phi2
.subckt summer xp xn i1p i1n i2p i2n vcm sump sumn phi1 phi1_n phi2 phi2_n phi2e phi2e_n vdd vss
xsxp_in xp sxp phi1 phi1_n vdd vss tgate_mid
xsxp_cm sxp vcm phi2 phi2_n vdd vss tgate_mid
xcxp sump sxp sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 MF=1
xsap_in i1p sap phi1 phi1_n vdd vss tgate_mid
xsap_cm sap vcm phi2 phi2_n vdd vss tgate_mid
xc1p sump sap sky130_fd_pr__cap_mim_m3_1 W=3.72 L=3.72 MF=1
xsbp_in i2p sbp phi1 phi1_n vdd vss tgate_mid
xsbp_cm sbp vcm phi2 phi2_n vdd vss tgate_mid
xc2p sump sbp sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=1
xsump_rst sump vcm phi2e phi2e_n vdd vss tgate_mid

xsxn_in xn sxn phi1 phi1_n vdd vss tgate_mid
xsxn_cm sxn vcm phi2 phi2_n vdd vss tgate_mid
xcxn sumn sxn sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 MF=1
xsan_in i1n san phi1 phi1_n vdd vss tgate_mid
xsan_cm san vcm phi2 phi2_n vdd vss tgate_mid
xc1n sumn san sky130_fd_pr__cap_mim_m3_1 W=3.72 L=3.72 MF=1
xsbn_in i2n sbn phi1 phi1_n vdd vss tgate_mid
xsbn_cm sbn vcm phi2 phi2_n vdd vss tgate_mid
xc2n sumn sbn sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=1
xsumn_rst sumn vcm phi2e phi2e_n vdd vss tgate_mid
.ends

* everything but the comparator, so that a bench can drive the bit itself;
* the first integrator's virtual grounds are brought out for a bench's reset switches
.subckt loop_filter xp xn vrefp vrefn vcm iref clk preset d i1p i1n i2p i2n vg1p vg1n sump sumn latch vdd vss
xbias iref vbn vbnc vbp vbpc vcmi vdd vss bias
xclk clk d phi1 phi1_n phi1e phi1e_n phi2 phi2_n phi2e phi2e_n latch dacp dacp_n dacn dacn_n vdd vss clkgen
xint1 xp xn vrefp vrefn vcm vcmi i1p i1n i2p i2n vbn vbnc vbp vbpc preset
+ phi1 phi1_n phi1e phi1e_n phi2 phi2_n phi2e phi2e_n dacp dacp_n dacn dacn_n vg1p vg1n vdd vss integrator1
xint2 i1p i1n i2p i2n vcm vcmi vbn vbnc vbp vbpc preset
+ phi1 phi1_n phi1e phi1e_n phi2 phi2_n phi2e phi2e_n vdd vss integrator2
xsum xp xn i1p i1n i2p i2n vcm sump sumn phi1 phi1_n phi2 phi2_n phi2e phi2e_n vdd vss summer
.ends

.subckt modulator xp xn vrefp vrefn vcm iref clk preset d vdd vss
xloop xp xn vrefp vrefn vcm iref clk preset v i1p i1n i2p i2n vg1p vg1n sump sumn latch vdd vss loop_filter
xcmp sump sumn latch v v_n d vdd vss comparator
.ends
