v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota2: folded cascode with switched-capacitor cmfb} 0 -160 0 0 0.45 0.45 {}
T {values at tt, 27 C, integrating phase} 0 -105 0 0 0.25 0.25 {}
C {ipin.sym} 0 400 0 0 {name=p1 lab=inp}
C {ipin.sym} 0 500 0 0 {name=p2 lab=inn}
C {opin.sym} 2880 60 0 0 {name=p3 lab=outp}
C {opin.sym} 2880 900 0 0 {name=p4 lab=outn}
C {ipin.sym} 0 660 0 0 {name=p5 lab=vcm}
C {ipin.sym} 0 840 0 0 {name=p6 lab=vbn}
C {ipin.sym} 0 600 0 0 {name=p7 lab=vbnc}
C {ipin.sym} 0 120 0 0 {name=p8 lab=vbp}
C {ipin.sym} 0 330 0 0 {name=p9 lab=vbpc}
C {ipin.sym} 0 690 0 0 {name=p10 lab=phi1}
C {ipin.sym} 0 720 0 0 {name=p11 lab=phi1_n}
C {ipin.sym} 0 750 0 0 {name=p12 lab=phi2}
C {ipin.sym} 0 780 0 0 {name=p13 lab=phi2_n}
C {ipin.sym} 0 810 0 0 {name=p16 lab=preset}
C {iopin.sym} 0 0 0 1 {name=p14 lab=vdd}
C {iopin.sym} 0 980 0 1 {name=p15 lab=vss}

N 0 0 2880 0 {lab=vdd}
N 0 980 2880 980 {lab=vss}

N 0 120 280 120 {lab=vbp}
T {~0.68V} 30 100 0 0 0.25 0.25 {}
N 0 330 280 330 {lab=vbpc}
T {~0.97V} 30 310 0 0 0.25 0.25 {}
N 0 600 280 600 {lab=vbnc}
T {~0.95V} 30 580 0 0 0.25 0.25 {}
N 0 840 280 840 {lab=vbn}
T {~0.73V} 30 820 0 0 0.25 0.25 {}

N 0 400 120 400 {lab=inp}
T {~0.50V} 30 380 0 0 0.25 0.25 {}
N 0 500 200 500 {lab=inn}
T {~0.50V} 30 480 0 0 0.25 0.25 {}

C {sky130_fd_pr/pfet_01v8.sym} 720 120 0 0 {name=m_tail L=1 W=48 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {6 p-units} 751 148 0 0 0.2 0.2 {}
N 740 0 740 90 {lab=vdd}
N 740 120 740 90 {lab=vdd}
N 700 120 680 120 {lab=vbp}
C {lab_pin.sym} 680 120 0 0 {name=l1 lab=vbp}
N 740 150 740 200 {lab=tail}
T {31uA} 732 165 0 1 0.25 0.25 {}

N 580 200 680 200 {lab=tail}
N 680 200 740 200 {lab=tail}
N 740 200 900 200 {lab=tail}
C {lab_wire.sym} 680 200 0 0 {name=l2 lab=tail}
T {~1.43V} 592 206 0 0 0.25 0.25 {}
N 740 200 740 360 {lab=tail}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 280 0 1 {name=m_in_p L=0.5 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {gm/id near 20 at 15 uA} 889 308 0 1 0.2 0.2 {}
N 900 200 900 250 {lab=tail}
N 900 280 900 250 {lab=tail}
N 940 280 960 280 {lab=inp}
C {lab_pin.sym} 960 280 0 1 {name=l3 lab=inp}
N 900 310 900 720 {lab=fold_n}
N 900 720 900 810 {lab=fold_n}
T {15.7uA} 908 480 0 0 0.25 0.25 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 280 0 0 {name=m_in_n L=0.5 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {gm/id near 20 at 15 uA} 591 308 0 0 0.2 0.2 {}
N 580 200 580 250 {lab=tail}
N 580 280 580 250 {lab=tail}
N 540 280 520 280 {lab=inn}
C {lab_pin.sym} 520 280 0 0 {name=l4 lab=inn}
N 580 310 580 720 {lab=fold_p}
N 580 720 580 810 {lab=fold_p}
T {15.7uA} 572 480 0 1 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8.sym} 300 840 0 0 {name=m_sink_p L=1 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {4 n-units on vbn} 331 868 0 0 0.2 0.2 {}
N 320 840 320 870 {lab=vss}
N 320 870 320 980 {lab=vss}
T {20uA} 312 910 0 1 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8.sym} 600 840 0 1 {name=m_sink_cm_p L=1 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {2 n-units on cmfb_gate} 569 868 0 1 0.2 0.2 {}
N 580 840 580 870 {lab=vss}
N 580 870 580 980 {lab=vss}
T {10uA} 588 910 0 0 0.25 0.25 {}

N 620 840 740 840 {lab=cmfb_gate}
N 740 840 860 840 {lab=cmfb_gate}
C {lab_wire.sym} 740 840 0 0 {name=l5 lab=cmfb_gate}
T {~0.73V} 745 846 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=m_ncas_p L=0.5 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {4 n-cascode units} 331 628 0 0 0.2 0.2 {}
N 320 600 450 600 {lab=vss}
C {lab_pin.sym} 450 600 0 1 {name=l6 lab=vss}
N 320 630 320 720 {lab=fold_p}
N 320 720 320 810 {lab=fold_p}

N 320 720 400 720 {lab=fold_p}
N 400 720 440 720 {lab=fold_p}
N 440 720 580 720 {lab=fold_p}
C {lab_wire.sym} 400 720 0 0 {name=l7 lab=fold_p}
T {~0.22V} 330 726 0 0 0.25 0.25 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 330 0 0 {name=m_pcas_p L=0.5 W=12 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {3 p-cascode units} 331 358 0 0 0.2 0.2 {}
N 320 330 450 330 {lab=vdd}
C {lab_pin.sym} 450 330 0 1 {name=l8 lab=vdd}
N 320 360 320 460 {lab=outp}
N 320 460 320 570 {lab=outp}
N 320 460 360 460 {lab=outp}
C {lab_pin.sym} 360 460 0 1 {name=l9 lab=outp}
T {~0.90V} 367 472 0 0 0.25 0.25 {}

C {sky130_fd_pr/pfet_01v8.sym} 300 120 0 0 {name=m_top_p L=1 W=24 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {3 p-units} 331 148 0 0 0.2 0.2 {}
N 320 0 320 90 {lab=vdd}
N 320 120 320 90 {lab=vdd}
N 320 150 320 180 {lab=top_p}
N 320 180 320 300 {lab=top_p}
T {15uA} 312 230 0 1 0.25 0.25 {}

N 320 180 400 180 {lab=top_p}
N 400 180 440 180 {lab=top_p}
C {lab_wire.sym} 400 180 0 0 {name=l10 lab=top_p}
T {~1.57V} 330 186 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8.sym} 1180 840 0 1 {name=m_sink_n L=1 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {4 n-units on vbn} 1149 868 0 1 0.2 0.2 {}
N 1160 840 1160 870 {lab=vss}
N 1160 870 1160 980 {lab=vss}
N 1200 840 1220 840 {lab=vbn}
C {lab_pin.sym} 1220 840 0 1 {name=l11 lab=vbn}
T {20uA} 1168 910 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8.sym} 880 840 0 0 {name=m_sink_cm_n L=1 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {2 n-units on cmfb_gate} 911 868 0 0 0.2 0.2 {}
N 900 840 900 870 {lab=vss}
N 900 870 900 980 {lab=vss}
T {10uA} 892 910 0 1 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8.sym} 1180 600 0 1 {name=m_ncas_n L=0.5 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {4 n-cascode units} 1149 628 0 1 0.2 0.2 {}
N 1160 600 1030 600 {lab=vss}
C {lab_pin.sym} 1030 600 0 0 {name=l12 lab=vss}
N 1200 600 1220 600 {lab=vbnc}
C {lab_pin.sym} 1220 600 0 1 {name=l13 lab=vbnc}
N 1160 630 1160 720 {lab=fold_n}
N 1160 720 1160 810 {lab=fold_n}

N 1160 720 1080 720 {lab=fold_n}
N 1080 720 1040 720 {lab=fold_n}
N 1040 720 900 720 {lab=fold_n}
C {lab_wire.sym} 1080 720 0 1 {name=l14 lab=fold_n}
T {~0.22V} 1150 726 0 1 0.25 0.25 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1180 330 0 1 {name=m_pcas_n L=0.5 W=12 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {3 p-cascode units} 1149 358 0 1 0.2 0.2 {}
N 1160 330 1030 330 {lab=vdd}
C {lab_pin.sym} 1030 330 0 0 {name=l15 lab=vdd}
N 1200 330 1220 330 {lab=vbpc}
C {lab_pin.sym} 1220 330 0 1 {name=l16 lab=vbpc}
N 1160 360 1160 460 {lab=outn}
N 1160 460 1160 570 {lab=outn}
N 1160 460 1120 460 {lab=outn}
C {lab_pin.sym} 1120 460 0 0 {name=l17 lab=outn}
T {~0.90V} 1113 472 0 1 0.25 0.25 {}

C {sky130_fd_pr/pfet_01v8.sym} 1180 120 0 1 {name=m_top_n L=1 W=24 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {3 p-units} 1149 148 0 1 0.2 0.2 {}
N 1160 0 1160 90 {lab=vdd}
N 1160 120 1160 90 {lab=vdd}
N 1200 120 1220 120 {lab=vbp}
C {lab_pin.sym} 1220 120 0 1 {name=l18 lab=vbp}
N 1160 150 1160 180 {lab=top_n}
N 1160 180 1160 300 {lab=top_n}
T {15uA} 1168 230 0 0 0.25 0.25 {}

N 1160 180 1080 180 {lab=top_n}
N 1080 180 1040 180 {lab=top_n}
C {lab_wire.sym} 1080 180 0 1 {name=l19 lab=top_n}
T {~1.57V} 1150 186 0 1 0.25 0.25 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 2120 90 2 1 {name=c_load_p model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {200 fF, hold-phase cmfb
margin from 70 to 85 deg} 2135 128 0 0 0.2 0.2 {}
N 2120 120 2120 130 {lab=vss}
C {lab_pin.sym} 2120 130 0 0 {name=l20 lab=vss}

C {sky130_fd_pr/cap_mim_m3_1.sym} 2120 930 2 1 {name=c_load_n model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {200 fF, hold-phase cmfb
margin from 70 to 85 deg} 2135 848 0 0 0.2 0.2 {}
N 2120 960 2120 980 {lab=vss}

C {sky130_fd_pr/cap_mim_m3_1.sym} 1520 270 2 1 {name=c_sense_p model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
T {100 fF, twice the
refresh cap} 1535 305 0 0 0.2 0.2 {}
N 1480 60 1520 60 {lab=outp}
N 1520 60 1720 60 {lab=outp}
N 1720 60 1900 60 {lab=outp}
N 1900 60 2120 60 {lab=outp}
N 2120 60 2330 60 {lab=outp}
N 2330 60 2880 60 {lab=outp}
C {lab_pin.sym} 1480 60 0 0 {name=l21 lab=outp}
N 1520 60 1520 240 {lab=outp}
N 1520 300 1520 480 {lab=cmfb}

C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 300 2 1 {name=c_refresh_p model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
T {50 fF} 1915 334 0 0 0.2 0.2 {}
N 1900 250 1900 270 {lab=refresh_out_p}
N 1900 330 1900 350 {lab=refresh_ctrl_p}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 110 2 1 {name=s_refresh_out_p_phi2_n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {minimum, slow node} 1751 70 0 0 0.2 0.2 {}
N 1720 60 1720 80 {lab=outp}
N 1720 140 1720 250 {lab=refresh_out_p}
N 1680 110 1660 110 {lab=phi2}
C {lab_pin.sym} 1660 110 0 0 {name=l22 lab=phi2}
N 1720 110 1840 110 {lab=vss}
C {lab_pin.sym} 1840 110 0 1 {name=l23 lab=vss}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 200 0 0 {name=s_refresh_out_p_phi2_p L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {minimum, slow node} 1931 228 0 0 0.2 0.2 {}
N 1900 60 1900 170 {lab=outp}
N 1900 230 1900 250 {lab=refresh_out_p}
N 1860 200 1840 200 {lab=phi2_n}
C {lab_pin.sym} 1840 200 0 0 {name=l24 lab=phi2_n}
N 1900 200 2020 200 {lab=vdd}
C {lab_pin.sym} 2020 200 0 1 {name=l25 lab=vdd}

N 1720 250 1880 250 {lab=refresh_out_p}
N 1880 250 1900 250 {lab=refresh_out_p}
N 1900 250 2100 250 {lab=refresh_out_p}
N 2100 250 2270 250 {lab=refresh_out_p}
C {lab_wire.sym} 1880 250 0 0 {name=l26 lab=refresh_out_p}
T {~0.90V} 1728 256 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 450 0 0 {name=s_refresh_ctrl_p_phi2_n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {minimum, slow node} 1751 414 0 0 0.2 0.2 {}
N 1720 350 1720 420 {lab=refresh_ctrl_p}
N 1680 450 1660 450 {lab=phi2}
C {lab_pin.sym} 1660 450 0 0 {name=l27 lab=phi2}
N 1720 450 1840 450 {lab=vss}
C {lab_pin.sym} 1840 450 0 1 {name=l28 lab=vss}

N 1720 350 1880 350 {lab=refresh_ctrl_p}
N 1880 350 1900 350 {lab=refresh_ctrl_p}
C {lab_wire.sym} 1880 350 0 0 {name=l29 lab=refresh_ctrl_p}
T {~0.06V} 1728 356 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 290 0 0 {name=s_refresh_out_p_phi1_n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {minimum, slow node} 2131 318 0 0 0.2 0.2 {}
N 2100 250 2100 260 {lab=refresh_out_p}
N 2100 320 2100 480 {lab=vcm}
N 2060 290 2040 290 {lab=phi1}
C {lab_pin.sym} 2040 290 0 0 {name=l30 lab=phi1}
N 2100 290 2220 290 {lab=vss}
C {lab_pin.sym} 2220 290 0 1 {name=l31 lab=vss}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 2250 400 2 1 {name=s_refresh_out_p_phi1_p L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {minimum, slow node} 2301 360 0 0 0.2 0.2 {}
N 2270 250 2270 370 {lab=refresh_out_p}
N 2270 430 2270 480 {lab=vcm}
N 2230 400 2210 400 {lab=phi1_n}
C {lab_pin.sym} 2210 400 0 0 {name=l32 lab=phi1_n}
N 2270 400 2390 400 {lab=vdd}
C {lab_pin.sym} 2390 400 0 1 {name=l33 lab=vdd}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1880 400 0 0 {name=s_refresh_ctrl_p_phi1_n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {minimum, slow node} 1931 428 0 0 0.2 0.2 {}
N 1900 350 1900 370 {lab=refresh_ctrl_p}
N 1900 430 1900 480 {lab=vbn}
N 1860 400 1840 400 {lab=phi1}
C {lab_pin.sym} 1840 400 0 0 {name=l34 lab=phi1}
N 1900 400 2020 400 {lab=vss}
C {lab_pin.sym} 2020 400 0 1 {name=l35 lab=vss}

N 1390 480 1470 480 {lab=cmfb}
N 1470 480 1520 480 {lab=cmfb}
N 1520 480 1720 480 {lab=cmfb}
C {lab_wire.sym} 1470 480 0 0 {name=l36 lab=cmfb}
T {~0.73V} 1528 486 0 0 0.25 0.25 {}
N 1900 480 1900 530 {lab=vbn}
N 1900 480 1940 480 {lab=vbn}
C {lab_pin.sym} 1940 480 0 1 {name=l37 lab=vbn}
N 2100 480 2270 480 {lab=vcm}
N 2100 480 2060 480 {lab=vcm}
C {lab_pin.sym} 2060 480 0 0 {name=l38 lab=vcm}

C {sky130_fd_pr/cap_mim_m3_1.sym} 1520 690 0 0 {name=c_sense_n model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
T {100 fF, twice the
refresh cap} 1535 632 0 0 0.2 0.2 {}
N 1520 480 1520 660 {lab=cmfb}
N 1520 720 1520 900 {lab=outn}
N 1480 900 1520 900 {lab=outn}
N 1520 900 1720 900 {lab=outn}
N 1720 900 1900 900 {lab=outn}
N 1900 900 2120 900 {lab=outn}
N 2120 900 2330 900 {lab=outn}
N 2330 900 2880 900 {lab=outn}
C {lab_pin.sym} 1480 900 0 0 {name=l39 lab=outn}

C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 660 0 0 {name=c_refresh_n model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
T {50 fF} 1915 616 0 0 0.2 0.2 {}
N 1900 610 1900 630 {lab=refresh_ctrl_n}
N 1900 690 1900 710 {lab=refresh_out_n}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 850 0 0 {name=s_refresh_out_n_phi2_n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {minimum, slow node} 1751 878 0 0 0.2 0.2 {}
N 1720 880 1720 900 {lab=outn}
N 1720 710 1720 820 {lab=refresh_out_n}
N 1680 850 1660 850 {lab=phi2}
C {lab_pin.sym} 1660 850 0 0 {name=l40 lab=phi2}
N 1720 850 1840 850 {lab=vss}
C {lab_pin.sym} 1840 850 0 1 {name=l41 lab=vss}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 760 2 1 {name=s_refresh_out_n_phi2_p L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {minimum, slow node} 1931 720 0 0 0.2 0.2 {}
N 1900 790 1900 900 {lab=outn}
N 1900 710 1900 730 {lab=refresh_out_n}
N 1860 760 1840 760 {lab=phi2_n}
C {lab_pin.sym} 1840 760 0 0 {name=l42 lab=phi2_n}
N 1900 760 2020 760 {lab=vdd}
C {lab_pin.sym} 2020 760 0 1 {name=l43 lab=vdd}

N 1720 710 1880 710 {lab=refresh_out_n}
N 1880 710 1900 710 {lab=refresh_out_n}
N 1900 710 2100 710 {lab=refresh_out_n}
N 2100 710 2270 710 {lab=refresh_out_n}
C {lab_wire.sym} 1880 710 0 0 {name=l44 lab=refresh_out_n}
T {~0.90V} 1728 716 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 510 2 1 {name=s_refresh_ctrl_n_phi2_n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {minimum, slow node} 1751 534 0 0 0.2 0.2 {}
N 1720 540 1720 610 {lab=refresh_ctrl_n}
N 1680 510 1660 510 {lab=phi2}
C {lab_pin.sym} 1660 510 0 0 {name=l45 lab=phi2}
N 1720 510 1840 510 {lab=vss}
C {lab_pin.sym} 1840 510 0 1 {name=l46 lab=vss}

N 1720 610 1880 610 {lab=refresh_ctrl_n}
N 1880 610 1900 610 {lab=refresh_ctrl_n}
C {lab_wire.sym} 1880 610 0 0 {name=l47 lab=refresh_ctrl_n}
T {~0.06V} 1728 616 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 670 2 1 {name=s_refresh_out_n_phi1_n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {minimum, slow node} 2131 632 0 0 0.2 0.2 {}
N 2100 480 2100 640 {lab=vcm}
N 2100 700 2100 710 {lab=refresh_out_n}
N 2060 670 2040 670 {lab=phi1}
C {lab_pin.sym} 2040 670 0 0 {name=l48 lab=phi1}
N 2100 670 2220 670 {lab=vss}
C {lab_pin.sym} 2220 670 0 1 {name=l49 lab=vss}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 2250 560 0 0 {name=s_refresh_out_n_phi1_p L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {minimum, slow node} 2301 588 0 0 0.2 0.2 {}
N 2270 480 2270 530 {lab=vcm}
N 2270 590 2270 710 {lab=refresh_out_n}
N 2230 560 2210 560 {lab=phi1_n}
C {lab_pin.sym} 2210 560 0 0 {name=l50 lab=phi1_n}
N 2270 560 2390 560 {lab=vdd}
C {lab_pin.sym} 2390 560 0 1 {name=l51 lab=vdd}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1880 560 2 1 {name=s_refresh_ctrl_n_phi1_n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {minimum, slow node} 1931 522 0 0 0.2 0.2 {}
N 1900 590 1900 610 {lab=refresh_ctrl_n}
N 1860 560 1840 560 {lab=phi1}
C {lab_pin.sym} 1840 560 0 0 {name=l52 lab=phi1}
N 1900 560 2020 560 {lab=vss}
C {lab_pin.sym} 2020 560 0 1 {name=l53 lab=vss}

C {sky130_fd_pr/res_generic_m1.sym} 1390 430 2 1 {name=Rcmfb W=1 L=1 model=res_generic_m1 mult=1}
T {cmfb loop
break point} 1405 362 0 0 0.2 0.2 {}
N 1390 460 1390 480 {lab=cmfb}
N 1390 400 1390 390 {lab=cmfb_gate}
C {lab_pin.sym} 1390 390 0 0 {name=l54 lab=cmfb_gate}

T {preset} 2500 150 0 0 0.3 0.3 {}
T {high from power-up until the bias has settled} 2500 185 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 300 0 0 {name=s_preset_outp L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 2620 270 2620 240 {}
N 2620 240 2700 240 {}
C {lab_pin.sym} 2700 240 0 1 {name=l140 lab=outp}
N 2620 330 2620 360 {}
N 2620 360 2700 360 {}
C {lab_pin.sym} 2700 360 0 1 {name=l141 lab=vcm}
N 2580 300 2520 300 {}
C {lab_pin.sym} 2520 300 0 0 {name=l142 lab=preset}
N 2620 300 2660 300 {}
C {lab_pin.sym} 2660 300 0 1 {name=l143 lab=vss}
T {4/0.15: holds the outputs within a few mV of vcm} 2640 375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 500 0 0 {name=s_preset_outn L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 2620 470 2620 440 {}
N 2620 440 2700 440 {}
C {lab_pin.sym} 2700 440 0 1 {name=l144 lab=outn}
N 2620 530 2620 560 {}
N 2620 560 2700 560 {}
C {lab_pin.sym} 2700 560 0 1 {name=l145 lab=vcm}
N 2580 500 2520 500 {}
C {lab_pin.sym} 2520 500 0 0 {name=l146 lab=preset}
N 2620 500 2660 500 {}
C {lab_pin.sym} 2660 500 0 1 {name=l147 lab=vss}
T {4/0.15, as outp} 2640 575 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 700 0 0 {name=s_preset_cmfb L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 2620 670 2620 640 {}
N 2620 640 2700 640 {}
C {lab_pin.sym} 2700 640 0 1 {name=l148 lab=cmfb}
N 2620 730 2620 760 {}
N 2620 760 2700 760 {}
C {lab_pin.sym} 2700 760 0 1 {name=l149 lab=vbn}
N 2580 700 2520 700 {}
C {lab_pin.sym} 2520 700 0 0 {name=l150 lab=preset}
N 2620 700 2660 700 {}
C {lab_pin.sym} 2660 700 0 1 {name=l151 lab=vss}
T {minimum: the control node to its reference} 2640 775 0 0 0.2 0.2 {}
