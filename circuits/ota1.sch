v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota1, gain-boosted folded cascode (Burger and Huang, On the Optimum Design of Regulated Cascode Operational Transconductance Amplifiers, sections 4 and 6)} 40 -140 0 0 0.5 0.5 {}
T {dc values: tt, 27 C, integrating phase, outputs held at 0.9 V common mode (inputs sit at the loop's own vcmi)} 40 -70 0 0 0.3 0.3 {}
C {ipin.sym} 150 160 0 0 {name=p1 lab=inp}
C {ipin.sym} 150 200 0 0 {name=p2 lab=inn}
C {opin.sym} 4500 770 0 0 {name=p3 lab=outp}
C {opin.sym} 4500 800 0 0 {name=p4 lab=outn}
C {ipin.sym} 150 260 0 0 {name=p5 lab=vcm}
C {ipin.sym} 150 300 0 0 {name=p6 lab=vbn}
C {ipin.sym} 150 340 0 0 {name=p7 lab=vbnc}
C {ipin.sym} 150 380 0 0 {name=p8 lab=vbp}
C {ipin.sym} 150 420 0 0 {name=p9 lab=vbpc}
C {ipin.sym} 150 480 0 0 {name=p10 lab=phi1}
C {ipin.sym} 150 520 0 0 {name=p11 lab=phi1_n}
C {ipin.sym} 150 560 0 0 {name=p12 lab=phi2}
C {ipin.sym} 150 600 0 0 {name=p13 lab=phi2_n}
C {ipin.sym} 150 640 0 0 {name=p16 lab=preset}
C {iopin.sym} 40 0 0 1 {name=p14 lab=vdd}
C {iopin.sym} 40 1440 0 1 {name=p15 lab=vss}
N 40 0 4600 0 {}
N 40 0 40 760 {}
N 40 760 2200 760 {}
N 300 680 4600 680 {}
N 4600 680 4600 1440 {}
N 40 1440 4600 1440 {}
C {lab_pin.sym} 300 680 0 0 {name=l1 lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 1240 110 0 0 {name=m_tail L=1 W=128 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 110 0 0 {name=l2 lab=vbp}
N 1260 0 1260 80 {}
N 1260 110 1260 80 {}
N 1260 140 1260 190 {}
N 1120 190 1260 190 {}
N 1260 190 1400 190 {}
C {lab_wire.sym} 1390 190 0 0 {name=l3 lab=tail}
T {16 p-units, 80 uA} 1270 138 0 0 0.2 0.2 {}
T {84uA} 1270 158 0 0 0.25 0.25 {}
T {~0.96V} 1135 168 0 0 0.25 0.25 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1420 260 0 1 {name=m_in_p L=0.5 W=96 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1440 260 0 1 {name=l4 lab=inp}
N 1400 260 1400 230 {}
N 1400 230 1400 190 {}
N 1400 290 1400 495 {}
N 1400 495 1400 540 {}
T {weak inversion
at 40 uA, flicker and
beta 0.6 set the area} 1390 288 0 1 0.2 0.2 {}
T {~0.51V} 1447 272 0 0 0.25 0.25 {}
T {42uA} 1410 380 0 0 0.25 0.25 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 260 0 0 {name=m_in_n L=0.5 W=96 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1080 260 0 0 {name=l5 lab=inn}
N 1120 260 1120 230 {}
N 1120 230 1120 190 {}
N 1120 290 1120 495 {}
N 1120 495 1120 540 {}
T {weak inversion
at 40 uA, flicker and
beta 0.6 set the area} 1130 288 0 0 0.2 0.2 {}
T {~0.51V} 1073 272 0 1 0.25 0.25 {}
T {42uA} 1110 380 0 1 0.25 0.25 {}

C {sky130_fd_pr/pfet_01v8.sym} 360 110 0 0 {name=m_long_n_src L=1 W=7.4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 110 0 0 {name=l6 lab=vbp}
N 380 0 380 80 {}
N 380 110 380 80 {}
N 380 140 380 330 {}
N 380 330 380 510 {}
N 380 510 380 540 {}
N 380 330 420 330 {}
C {lab_pin.sym} 420 330 0 1 {name=l7 lab=vbnl}
T {0.93 of a p-unit, 4.6 uA,
cancels the sinks' excess that
the cmfb would copy into the output} 390 138 0 0 0.2 0.2 {}
T {~0.75V} 427 342 0 0 0.25 0.25 {}
T {5uA} 370 200 0 1 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8.sym} 360 570 0 0 {name=m_long_n_diode L=5 W=5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 380 570 380 600 {}
N 380 600 380 680 {}
N 340 570 270 570 {}
N 270 570 270 510 {}
N 270 510 380 510 {}
T {long n-unit} 390 598 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 640 570 0 0 {name=m_long_p_src L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l8 lab=vbn}
N 660 570 660 600 {}
N 660 600 660 680 {}
N 660 330 660 540 {}
T {n-unit, 5 uA} 670 598 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 640 110 0 0 {name=m_long_p_diode L=2 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 660 0 660 80 {}
N 660 110 660 80 {}
N 660 140 660 170 {}
N 620 110 620 170 {}
N 620 170 660 170 {}
N 660 170 660 330 {}
N 660 330 700 330 {}
C {lab_pin.sym} 700 330 0 1 {name=l9 lab=vbpl}
T {long p-unit, 5 uA} 670 138 0 0 0.2 0.2 {}
T {~0.65V} 707 342 0 0 0.25 0.25 {}
T {5.5uA} 650 220 0 1 0.25 0.25 {}
T {local bias} 430 640 0 0 0.3 0.3 {}

C {sky130_fd_pr/nfet_01v8.sym} 860 570 0 0 {name=m_sink_p L=5 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 570 0 0 {name=l10 lab=vbnl}
N 880 570 880 600 {}
N 880 600 880 680 {}
N 880 495 880 540 {}
T {8 long n-units, flicker
falls with length squared} 890 598 0 0 0.2 0.2 {}
T {43uA} 870 630 0 1 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8.sym} 1100 570 0 0 {name=m_sink_cm_p L=5 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 570 0 0 {name=l11 lab=cmfb}
N 1120 570 1120 600 {}
N 1120 600 1120 680 {}
T {8 long n-units
under the sc cmfb} 1130 598 0 0 0.2 0.2 {}
T {43uA} 1110 630 0 1 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 860 420 0 0 {name=m_ncas_p L=0.5 W=24 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 840 420 0 0 {name=l12 lab=gate_n_p}
N 880 420 970 420 {}
C {lab_pin.sym} 970 420 0 1 {name=l13 lab=vss}
N 880 450 880 495 {}
N 880 495 1120 495 {}
C {lab_wire.sym} 1080 495 0 0 {name=l14 lab=fold_p}
T {12 n-cascode units, lift
the fold for sink headroom} 890 448 0 0 0.2 0.2 {}
T {~0.94V} 833 432 0 1 0.25 0.25 {}
T {~0.31V} 900 500 0 0 0.25 0.25 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 260 0 0 {name=m_pcas_p L=0.5 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 840 260 0 0 {name=l15 lab=gate_p_p}
N 880 260 970 260 {}
C {lab_pin.sym} 970 260 0 1 {name=l16 lab=vdd}
N 880 290 880 340 {}
N 880 340 880 390 {}
N 880 340 920 340 {}
C {lab_pin.sym} 920 340 0 1 {name=l17 lab=outp}
T {8 p-cascode units} 890 288 0 0 0.2 0.2 {}
T {~0.96V} 833 272 0 1 0.25 0.25 {}
T {~0.90V} 872 300 0 1 0.25 0.25 {}
T {43uA} 872 360 0 1 0.25 0.25 {}

C {sky130_fd_pr/pfet_01v8.sym} 860 110 0 0 {name=m_top_p L=2 W=128 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 110 0 0 {name=l18 lab=vbpl}
N 880 0 880 80 {}
N 880 110 880 80 {}
N 880 140 880 185 {}
N 880 185 880 230 {}
N 880 185 920 185 {}
C {lab_pin.sym} 920 185 0 1 {name=l19 lab=top_p}
T {8 long p-units, 40 uA} 890 138 0 0 0.2 0.2 {}
T {~1.55V} 872 172 0 1 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8.sym} 1660 570 0 1 {name=m_sink_n L=5 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 570 0 1 {name=l20 lab=vbnl}
N 1640 570 1640 600 {}
N 1640 600 1640 680 {}
N 1640 495 1640 540 {}
T {8 long n-units, flicker
falls with length squared} 1630 598 0 1 0.2 0.2 {}
T {43uA} 1650 630 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8.sym} 1420 570 0 1 {name=m_sink_cm_n L=5 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1440 570 0 1 {name=l21 lab=cmfb}
N 1400 570 1400 600 {}
N 1400 600 1400 680 {}
T {8 long n-units
under the sc cmfb} 1390 598 0 1 0.2 0.2 {}
T {43uA} 1410 630 0 0 0.25 0.25 {}
T {folded cascode core} 1190 640 0 0 0.3 0.3 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1660 420 0 1 {name=m_ncas_n L=0.5 W=24 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1680 420 0 1 {name=l22 lab=gate_n_n}
N 1640 420 1550 420 {}
C {lab_pin.sym} 1550 420 0 0 {name=l23 lab=vss}
N 1640 450 1640 495 {}
N 1400 495 1640 495 {}
C {lab_wire.sym} 1440 495 0 1 {name=l24 lab=fold_n}
T {12 n-cascode units, lift
the fold for sink headroom} 1630 448 0 1 0.2 0.2 {}
T {~0.94V} 1687 432 0 0 0.25 0.25 {}
T {~0.31V} 1620 500 0 1 0.25 0.25 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1660 260 0 1 {name=m_pcas_n L=0.5 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1680 260 0 1 {name=l25 lab=gate_p_n}
N 1640 260 1550 260 {}
C {lab_pin.sym} 1550 260 0 0 {name=l26 lab=vdd}
N 1640 290 1640 340 {}
N 1640 340 1640 390 {}
N 1640 340 1600 340 {}
C {lab_pin.sym} 1600 340 0 0 {name=l27 lab=outn}
T {8 p-cascode units} 1630 288 0 1 0.2 0.2 {}
T {~0.96V} 1687 272 0 0 0.25 0.25 {}
T {~0.90V} 1648 300 0 0 0.25 0.25 {}
T {43uA} 1648 360 0 0 0.25 0.25 {}

C {sky130_fd_pr/pfet_01v8.sym} 1660 110 0 1 {name=m_top_n L=2 W=128 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 110 0 1 {name=l28 lab=vbpl}
N 1640 0 1640 80 {}
N 1640 110 1640 80 {}
N 1640 140 1640 185 {}
N 1640 185 1640 230 {}
N 1640 185 1600 185 {}
C {lab_pin.sym} 1600 185 0 0 {name=l29 lab=top_n}
T {8 long p-units, 40 uA} 1630 138 0 1 0.2 0.2 {}
T {~1.55V} 1648 172 0 0 0.25 0.25 {}

C {sky130_fd_pr/pfet_01v8.sym} 1680 870 0 0 {name=n_aux_tail L=1 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 870 0 0 {name=l30 lab=vbp}
N 1700 760 1700 840 {}
N 1700 870 1700 840 {}
N 1700 900 1700 950 {}
N 1560 950 1700 950 {}
N 1700 950 1840 950 {}
C {lab_wire.sym} 1830 950 0 0 {name=l31 lab=n_aux_tail}
T {2 p-units, 10 uA} 1710 898 0 0 0.2 0.2 {}
T {10.5uA} 1710 915 0 0 0.25 0.25 {}
T {~0.72V} 1575 928 0 0 0.25 0.25 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1540 1020 0 0 {name=n_aux_in_p L=0.35 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 1020 0 0 {name=l32 lab=fold_p}
N 1560 1020 1560 990 {}
N 1560 990 1560 950 {}
N 1560 1050 1560 1255 {}
N 1280 1255 1560 1255 {}
C {lab_wire.sym} 1550 1255 0 0 {name=l33 lab=n_aux_fold_p}
T {small, it loads
the folding node} 1570 1048 0 0 0.2 0.2 {}
T {5.3uA} 1550 1120 0 1 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8.sym} 1260 1330 0 0 {name=n_aux_sink_p L=5 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 1330 0 0 {name=l34 lab=vbnl}
N 1280 1330 1280 1360 {}
N 1280 1360 1280 1440 {}
N 1280 1255 1280 1300 {}
T {2 long n-units, 10 uA} 1290 1358 0 0 0.2 0.2 {}
T {10.6uA} 1290 1380 0 0 0.25 0.25 {}
T {~0.30V} 1300 1262 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 1180 0 0 {name=n_aux_ncas_p L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1240 1180 0 0 {name=l35 lab=vbnc}
N 1280 1180 1370 1180 {}
C {lab_pin.sym} 1370 1180 0 1 {name=l36 lab=vss}
N 1280 1210 1280 1255 {}
T {1 n-cascode unit} 1290 1208 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 1020 0 0 {name=n_aux_pcas_p L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1240 1020 0 0 {name=l37 lab=vbpc}
N 1280 1020 1370 1020 {}
C {lab_pin.sym} 1370 1020 0 1 {name=l38 lab=vdd}
N 1280 1050 1280 1100 {}
N 1280 1100 1280 1150 {}
N 1110 1100 1280 1100 {}
C {lab_wire.sym} 1270 1100 0 0 {name=l39 lab=gate_n_p}
T {1 p-cascode unit} 1290 1048 0 0 0.2 0.2 {}
T {5.4uA} 1290 1125 0 0 0.25 0.25 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 870 0 0 {name=n_aux_top_p L=1 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1240 870 0 0 {name=l40 lab=n_aux_cm}
N 1280 760 1280 840 {}
N 1280 870 1280 840 {}
N 1280 900 1280 945 {}
N 1280 945 1280 990 {}
N 1280 945 1320 945 {}
C {lab_pin.sym} 1320 945 0 1 {name=l41 lab=n_aux_top_p}
T {twice the cmfb diode, 5 uA,
long so the 1:2 ratio holds
under mismatch} 1290 894 0 0 0.2 0.2 {}
T {~1.56V} 1327 958 0 0 0.25 0.25 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1860 1020 0 1 {name=n_aux_in_n L=0.35 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1880 1020 0 1 {name=l42 lab=fold_n}
N 1840 1020 1840 990 {}
N 1840 990 1840 950 {}
N 1840 1050 1840 1255 {}
N 1840 1255 2120 1255 {}
C {lab_wire.sym} 1850 1255 0 1 {name=l43 lab=n_aux_fold_n}
T {small, it loads
the folding node} 1830 1048 0 1 0.2 0.2 {}
T {5.3uA} 1850 1120 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8.sym} 2140 1330 0 1 {name=n_aux_sink_n L=5 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2160 1330 0 1 {name=l44 lab=vbnl}
N 2120 1330 2120 1360 {}
N 2120 1360 2120 1440 {}
N 2120 1255 2120 1300 {}
T {2 long n-units, 10 uA} 2110 1358 0 1 0.2 0.2 {}
T {10.6uA} 2110 1380 0 1 0.25 0.25 {}
T {~0.30V} 2100 1262 0 1 0.25 0.25 {}
T {nmos cascode booster} 1610 1400 0 0 0.3 0.3 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 2140 1180 0 1 {name=n_aux_ncas_n L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2160 1180 0 1 {name=l45 lab=vbnc}
N 2120 1180 2030 1180 {}
C {lab_pin.sym} 2030 1180 0 0 {name=l46 lab=vss}
N 2120 1210 2120 1255 {}
T {1 n-cascode unit} 2110 1208 0 1 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 2140 1020 0 1 {name=n_aux_pcas_n L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2160 1020 0 1 {name=l47 lab=vbpc}
N 2120 1020 2030 1020 {}
C {lab_pin.sym} 2030 1020 0 0 {name=l48 lab=vdd}
N 2120 1050 2120 1100 {}
N 2120 1100 2120 1150 {}
N 2120 1100 2290 1100 {}
C {lab_wire.sym} 2130 1100 0 1 {name=l49 lab=gate_n_n}
T {1 p-cascode unit} 2110 1048 0 1 0.2 0.2 {}
T {5.4uA} 2110 1125 0 1 0.25 0.25 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 2140 870 0 1 {name=n_aux_top_n L=1 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2160 870 0 1 {name=l50 lab=n_aux_cm}
N 2120 760 2120 840 {}
N 2120 870 2120 840 {}
N 2120 900 2120 945 {}
N 2120 945 2120 990 {}
N 2120 945 2080 945 {}
C {lab_pin.sym} 2080 945 0 0 {name=l51 lab=n_aux_top_n}
T {twice the cmfb diode, 5 uA,
long so the 1:2 ratio holds
under mismatch} 2110 894 0 1 0.2 0.2 {}
T {~1.56V} 2073 958 0 1 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8.sym} 740 1330 0 0 {name=n_aux_cm_tail L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1330 0 0 {name=l52 lab=vbn}
N 760 1330 760 1360 {}
N 760 1360 760 1440 {}
N 760 1250 760 1300 {}
T {1 n-unit, 5 uA} 770 1358 0 0 0.2 0.2 {}
T {5.3uA} 770 1272 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1180 0 0 {name=n_aux_cm_sense_p L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 1180 0 0 {name=l53 lab=gate_n_p}
N 320 1180 410 1180 {}
C {lab_pin.sym} 410 1180 0 1 {name=l54 lab=vss}
N 320 1150 320 1110 {}
N 320 1210 320 1250 {}
N 320 1250 620 1250 {}
T {half the reference} 330 1208 0 0 0.2 0.2 {}
T {1.2uA} 310 1120 0 1 0.25 0.25 {}
T {~0.33V} 330 1256 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1180 0 0 {name=n_aux_cm_sense_n L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 1180 0 0 {name=l55 lab=gate_n_n}
N 620 1180 710 1180 {}
C {lab_pin.sym} 710 1180 0 1 {name=l56 lab=vss}
N 620 1150 620 1110 {}
N 620 1210 620 1250 {}
N 620 1250 760 1250 {}
T {half the reference} 630 1208 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 1180 0 1 {name=n_aux_cm_ref L=0.5 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 1180 0 1 {name=l57 lab=vbnc}
N 940 1180 850 1180 {}
C {lab_pin.sym} 850 1180 0 0 {name=l58 lab=vss}
N 940 1210 940 1250 {}
N 760 1250 940 1250 {}
C {lab_wire.sym} 930 1250 0 0 {name=l59 lab=n_aux_cm_tail}
T {two sense widths} 930 1208 0 1 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 870 0 1 {name=n_aux_cm_diode L=1 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 940 760 940 840 {}
N 940 870 940 840 {}
N 940 900 940 930 {}
N 980 870 980 930 {}
N 980 930 940 930 {}
N 940 930 940 1040 {}
N 940 1040 940 1150 {}
N 940 1040 1110 1040 {}
C {lab_wire.sym} 1060 1040 0 0 {name=l60 lab=n_aux_cm}
T {2.5 uA, half the top devices} 930 898 0 1 0.2 0.2 {}
T {~1.22V} 960 1046 0 0 0.25 0.25 {}
T {3.0uA} 950 990 0 0 0.25 0.25 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 870 0 0 {name=n_aux_cm_dump_diode L=1 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 620 760 620 840 {}
N 620 870 620 840 {}
N 620 900 620 930 {}
N 580 870 580 930 {}
N 580 930 620 930 {}
N 620 930 620 1110 {}
N 320 1110 620 1110 {}
C {lab_wire.sym} 610 1110 0 0 {name=l61 lab=n_aux_cm_dump}
T {copy of the cmfb diode} 630 898 0 0 0.2 0.2 {}
T {~1.24V} 330 1090 0 0 0.25 0.25 {}
T {2.3uA} 610 1000 0 1 0.25 0.25 {}
T {booster cmfb} 340 1400 0 0 0.3 0.3 {}

C {sky130_fd_pr/nfet_01v8.sym} 2440 570 0 0 {name=p_aux_tail L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 570 0 0 {name=l62 lab=vbn}
N 2460 570 2460 600 {}
N 2460 600 2460 680 {}
N 2460 490 2460 540 {}
C {lab_wire.sym} 2455 490 0 0 {name=l63 lab=p_aux_tail}
T {1 n-unit, 5 uA} 2470 598 0 0 0.2 0.2 {}
T {5.7uA} 2470 625 0 0 0.25 0.25 {}
T {~0.89V} 2470 496 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 2310 420 0 0 {name=p_aux_in_p L=0.5 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2290 420 0 0 {name=l64 lab=top_p}
N 2330 420 2410 420 {}
C {lab_pin.sym} 2410 420 0 1 {name=l65 lab=vss}
N 2330 450 2330 490 {}
N 2330 490 2460 490 {}
N 2330 390 2330 185 {}
N 2080 185 2330 185 {}
C {lab_wire.sym} 2320 185 0 0 {name=l66 lab=p_aux_fold_p}
T {small, loads the
pmos cascode source} 2340 448 0 0 0.2 0.2 {}
T {2.8uA} 2320 300 0 1 0.25 0.25 {}

C {sky130_fd_pr/pfet_01v8.sym} 2060 110 0 0 {name=p_aux_top_p L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 110 0 0 {name=l67 lab=vbp}
N 2080 0 2080 80 {}
N 2080 110 2080 80 {}
N 2080 140 2080 185 {}
N 2080 185 2080 230 {}
T {1 p-unit, 5 uA} 2090 138 0 0 0.2 0.2 {}
T {5.1uA} 2070 150 0 1 0.25 0.25 {}
T {~1.53V} 2160 192 0 0 0.25 0.25 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 2060 260 0 0 {name=p_aux_pcas_p L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2040 260 0 0 {name=l68 lab=vbpc}
N 2080 260 2170 260 {}
C {lab_pin.sym} 2170 260 0 1 {name=l69 lab=vdd}
N 2080 290 2080 340 {}
N 2080 340 2080 390 {}
N 1910 340 2080 340 {}
C {lab_wire.sym} 2010 340 0 0 {name=l70 lab=gate_p_p}
T {half a p-cascode unit
at 2.5 uA} 2090 288 0 0 0.2 0.2 {}
T {2.2uA} 2070 360 0 1 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8.sym} 2060 420 0 0 {name=p_aux_ncas_p L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 420 0 0 {name=l71 lab=vbnc}
N 2080 420 2170 420 {}
C {lab_pin.sym} 2170 420 0 1 {name=l72 lab=vss}
N 2080 450 2080 495 {}
N 2080 495 2080 540 {}
N 2080 495 2120 495 {}
C {lab_pin.sym} 2120 495 0 1 {name=l73 lab=p_aux_bottom_p}
T {half an n-cascode unit
at 2.5 uA} 2090 448 0 0 0.2 0.2 {}
T {~0.20V} 2127 507 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8.sym} 2060 570 0 0 {name=p_aux_sink_p L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 570 0 0 {name=l74 lab=p_aux_cm}
N 2080 570 2080 600 {}
N 2080 600 2080 680 {}
T {copy of the cmfb diode, short
for a fast cmfb pole} 2090 598 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 2610 420 0 1 {name=p_aux_in_n L=0.5 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2630 420 0 1 {name=l75 lab=top_n}
N 2590 420 2510 420 {}
C {lab_pin.sym} 2510 420 0 0 {name=l76 lab=vss}
N 2590 450 2590 490 {}
N 2460 490 2590 490 {}
N 2590 390 2590 185 {}
N 2590 185 2840 185 {}
C {lab_wire.sym} 2600 185 0 1 {name=l77 lab=p_aux_fold_n}
T {small, loads the
pmos cascode source} 2580 448 0 1 0.2 0.2 {}
T {2.8uA} 2600 300 0 0 0.25 0.25 {}

C {sky130_fd_pr/pfet_01v8.sym} 2860 110 0 1 {name=p_aux_top_n L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2880 110 0 1 {name=l78 lab=vbp}
N 2840 0 2840 80 {}
N 2840 110 2840 80 {}
N 2840 140 2840 185 {}
N 2840 185 2840 230 {}
T {1 p-unit, 5 uA} 2830 138 0 1 0.2 0.2 {}
T {5.1uA} 2850 150 0 0 0.25 0.25 {}
T {~1.53V} 2760 192 0 1 0.25 0.25 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 2860 260 0 1 {name=p_aux_pcas_n L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2880 260 0 1 {name=l79 lab=vbpc}
N 2840 260 2750 260 {}
C {lab_pin.sym} 2750 260 0 0 {name=l80 lab=vdd}
N 2840 290 2840 340 {}
N 2840 340 2840 390 {}
N 2840 340 3010 340 {}
C {lab_wire.sym} 2910 340 0 1 {name=l81 lab=gate_p_n}
T {half a p-cascode unit
at 2.5 uA} 2830 288 0 1 0.2 0.2 {}
T {2.2uA} 2850 360 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8.sym} 2860 420 0 1 {name=p_aux_ncas_n L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2880 420 0 1 {name=l82 lab=vbnc}
N 2840 420 2750 420 {}
C {lab_pin.sym} 2750 420 0 0 {name=l83 lab=vss}
N 2840 450 2840 495 {}
N 2840 495 2840 540 {}
N 2840 495 2800 495 {}
C {lab_pin.sym} 2800 495 0 0 {name=l84 lab=p_aux_bottom_n}
T {half an n-cascode unit
at 2.5 uA} 2830 448 0 1 0.2 0.2 {}
T {~0.20V} 2793 507 0 1 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8.sym} 2860 570 0 1 {name=p_aux_sink_n L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2880 570 0 1 {name=l85 lab=p_aux_cm}
N 2840 570 2840 600 {}
N 2840 600 2840 680 {}
T {copy of the cmfb diode, short
for a fast cmfb pole} 2830 598 0 1 0.2 0.2 {}
T {pmos cascode booster} 2150 645 0 0 0.3 0.3 {}

C {sky130_fd_pr/pfet_01v8.sym} 3560 110 0 0 {name=p_aux_cm_tail L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3540 110 0 0 {name=l86 lab=vbp}
N 3580 0 3580 80 {}
N 3580 110 3580 80 {}
N 3580 140 3580 190 {}
N 3520 190 3580 190 {}
N 3580 190 3760 190 {}
C {lab_wire.sym} 3750 190 0 0 {name=l87 lab=p_aux_cm_tail}
T {1 p-unit, 5 uA} 3590 138 0 0 0.2 0.2 {}
T {5.1uA} 3590 158 0 0 0.25 0.25 {}
T {~1.45V} 3600 196 0 0 0.25 0.25 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 3260 260 0 0 {name=p_aux_cm_sense_p L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3240 260 0 0 {name=l88 lab=gate_p_p}
N 3280 260 3280 230 {}
N 3280 230 3280 190 {}
N 3280 190 3520 190 {}
N 3280 290 3280 330 {}
N 3280 330 3520 330 {}
N 3280 330 3280 570 {}
N 3280 570 3480 570 {}
T {half the reference} 3290 288 0 0 0.2 0.2 {}
T {1.3uA} 3270 310 0 1 0.25 0.25 {}
T {~0.72V} 3290 336 0 0 0.25 0.25 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 260 0 0 {name=p_aux_cm_sense_n L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3480 260 0 0 {name=l89 lab=gate_p_n}
N 3520 260 3520 230 {}
N 3520 230 3520 190 {}
N 3520 290 3520 330 {}
N 3520 330 3520 540 {}
C {lab_wire.sym} 3510 330 0 0 {name=l90 lab=p_aux_cm_dump}
T {half the reference} 3530 288 0 0 0.2 0.2 {}
T {2.6uA} 3530 480 0 0 0.25 0.25 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 3780 260 0 1 {name=p_aux_cm_ref L=0.5 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3800 260 0 1 {name=l91 lab=vbpc}
N 3760 260 3760 230 {}
N 3760 230 3760 190 {}
N 3760 290 3760 330 {}
N 3760 330 3760 540 {}
N 3760 330 3880 330 {}
N 3880 330 3880 450 {}
N 3880 450 3880 570 {}
N 3880 570 3800 570 {}
N 3880 450 3920 450 {}
C {lab_pin.sym} 3920 450 0 1 {name=l92 lab=p_aux_cm}
T {two sense widths} 3750 288 0 1 0.2 0.2 {}
T {2.5uA} 3770 310 0 0 0.25 0.25 {}
T {~0.72V} 3927 462 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8.sym} 3780 570 0 1 {name=p_aux_cm_diode L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3760 570 3760 600 {}
N 3760 600 3760 680 {}
T {2.5 uA, as each sink} 3772 598 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 3500 570 0 0 {name=p_aux_cm_dump_diode L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3520 570 3520 600 {}
N 3520 600 3520 680 {}
T {copy of the cmfb diode,
balances the pair against vss} 3530 598 0 0 0.2 0.2 {}
T {booster cmfb} 3300 640 0 0 0.3 0.3 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 1910 310 2 0 {name=c_comp_p_p model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
N 1910 280 1910 0 {}
T {18 fF, puts the pmos boost
crossover under the folding pole} 1800 356 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 1110 1070 0 0 {name=c_feed_n_p model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
T {10 fF, zero near the
cmfb mirror pole} 1040 1125 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 2480 830 0 1 {name=c_load_p model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
N 2480 800 2630 800 {}
N 2480 860 2480 1440 {}
T {200 fF, keeps the hold-phase
crossover under the boosts} 2470 880 0 1 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 3010 310 2 1 {name=c_comp_p_n model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
N 3010 280 3010 0 {}
T {18 fF, puts the pmos boost
crossover under the folding pole} 3120 356 0 1 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 2290 1070 0 1 {name=c_feed_n_n model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
N 2290 1040 2290 1000 {}
C {lab_pin.sym} 2290 1000 0 1 {name=l94 lab=n_aux_cm}
T {10 fF, zero near the
cmfb mirror pole} 2360 1125 0 1 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 4340 830 0 0 {name=c_load_n model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
N 4190 800 4340 800 {}
N 4340 800 4500 800 {}
N 4340 860 4340 1440 {}
T {200 fF, keeps the hold-phase
crossover under the boosts} 4350 880 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 2630 1090 2 1 {name=c_sense_p model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
N 2630 800 2850 800 {}
C {lab_wire.sym} 2620 800 0 0 {name=l136 lab=outp}
N 2630 770 2630 800 {}
N 2630 770 4500 770 {}
N 2630 800 2630 1060 {}
N 2630 1120 2630 1380 {}
N 2630 1380 2850 1380 {}
T {150 fF, three times
the refresh cap} 2490 1140 0 0 0.2 0.2 {}
T {switched-capacitor cmfb} 3300 720 0 0 0.3 0.3 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 3280 1060 2 1 {name=c_refresh_p model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
N 3110 900 3280 900 {}
N 3280 900 3280 1030 {}
N 3110 1220 3280 1220 {}
N 3280 1090 3280 1220 {}
T {50 fF} 3295 1110 0 0 0.2 0.2 {}
T {~0.90V} 3290 940 0 0 0.25 0.25 {}
T {~0.75V} 3290 1170 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 2830 850 2 1 {name=s_refresh_out_p_phi1_n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2810 850 0 0 {name=l95 lab=phi1}
N 2850 850 2940 850 {}
C {lab_pin.sym} 2940 850 0 1 {name=l96 lab=vss}
N 2850 820 2850 800 {}
N 2850 800 3110 800 {}
N 2850 880 2850 900 {}
N 2850 900 3110 900 {}
N 2850 900 2850 960 {}
C {lab_wire.sym} 3100 900 0 0 {name=l97 lab=refresh_out_p}
T {minimum, slow node} 2860 808 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 3090 850 0 0 {name=s_refresh_out_p_phi1_p L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3070 850 0 0 {name=l98 lab=phi1_n}
N 3110 850 3200 850 {}
C {lab_pin.sym} 3200 850 0 1 {name=l99 lab=vdd}
N 3110 820 3110 800 {}
N 3110 880 3110 900 {}
T {minimum, slow node} 3120 878 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 2830 1330 0 0 {name=s_refresh_ctrl_p_phi1_n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2810 1330 0 0 {name=l100 lab=phi1}
N 2850 1330 2940 1330 {}
C {lab_pin.sym} 2940 1330 0 1 {name=l101 lab=vss}
N 2850 1300 2850 1280 {}
N 2850 1280 3110 1280 {}
N 2850 1220 2850 1280 {}
N 2850 1360 2850 1380 {}
N 2850 1380 3110 1380 {}
T {minimum, slow node} 2860 1358 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 3090 1330 2 1 {name=s_refresh_ctrl_p_phi1_p L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3070 1330 0 0 {name=l102 lab=phi1_n}
N 3110 1330 3200 1330 {}
C {lab_pin.sym} 3200 1330 0 1 {name=l103 lab=vdd}
N 3110 1300 3110 1280 {}
N 3110 1360 3110 1380 {}
N 3110 1380 3410 1380 {}
C {lab_wire.sym} 3400 1380 0 0 {name=l104 lab=cmfb}
T {minimum, slow node} 3120 1288 0 0 0.2 0.2 {}
T {~0.75V} 3420 1386 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 2830 1010 0 0 {name=s_refresh_out_p_phi2_n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2810 1010 0 0 {name=l105 lab=phi2}
N 2850 1010 2940 1010 {}
C {lab_pin.sym} 2940 1010 0 1 {name=l106 lab=vss}
N 2850 980 2850 960 {}
N 2850 960 3110 960 {}
N 2850 1040 2850 1060 {}
N 2850 1060 3110 1060 {}
N 2850 1060 2790 1060 {}
C {lab_pin.sym} 2790 1060 0 0 {name=l107 lab=vcm}
T {minimum, slow node} 2860 1038 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 3090 1010 2 1 {name=s_refresh_out_p_phi2_p L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3070 1010 0 0 {name=l108 lab=phi2_n}
N 3110 1010 3200 1010 {}
C {lab_pin.sym} 3200 1010 0 1 {name=l109 lab=vdd}
N 3110 980 3110 960 {}
N 3110 1040 3110 1060 {}
T {minimum, slow node} 3120 968 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 2830 1170 2 1 {name=s_refresh_ctrl_p_phi2_n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2810 1170 0 0 {name=l110 lab=phi2}
N 2850 1170 2940 1170 {}
C {lab_pin.sym} 2940 1170 0 1 {name=l111 lab=vss}
N 2850 1140 2850 1120 {}
N 2850 1120 3110 1120 {}
N 2850 1120 2790 1120 {}
C {lab_pin.sym} 2790 1120 0 0 {name=l112 lab=vbnl}
N 2850 1200 2850 1220 {}
N 2850 1220 3110 1220 {}
C {lab_wire.sym} 3100 1220 0 0 {name=l113 lab=refresh_ctrl_p}
T {minimum, slow node} 2860 1128 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 3090 1170 0 0 {name=s_refresh_ctrl_p_phi2_p L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3070 1170 0 0 {name=l114 lab=phi2_n}
N 3110 1170 3200 1170 {}
C {lab_pin.sym} 3200 1170 0 1 {name=l115 lab=vdd}
N 3110 1140 3110 1120 {}
N 3110 1200 3110 1220 {}
T {minimum, slow node} 3120 1198 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 4190 1090 2 0 {name=c_sense_n model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
N 3970 800 4190 800 {}
N 4190 800 4190 1060 {}
N 4190 1120 4190 1380 {}
N 3970 1380 4190 1380 {}
T {150 fF, three times
the refresh cap} 4320 1140 0 1 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 3540 1060 2 0 {name=c_refresh_n model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
N 3540 900 3710 900 {}
N 3540 900 3540 1030 {}
N 3540 1220 3710 1220 {}
N 3540 1090 3540 1220 {}
T {50 fF} 3525 1110 0 1 0.2 0.2 {}
T {~0.90V} 3530 940 0 1 0.25 0.25 {}
T {~0.75V} 3530 1170 0 1 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 3990 850 2 0 {name=s_refresh_out_n_phi1_n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4010 850 0 1 {name=l116 lab=phi1}
N 3970 850 3880 850 {}
C {lab_pin.sym} 3880 850 0 0 {name=l117 lab=vss}
N 3970 820 3970 800 {}
N 3710 800 3970 800 {}
N 3970 880 3970 900 {}
N 3710 900 3970 900 {}
N 3970 900 3970 960 {}
C {lab_wire.sym} 3720 900 0 1 {name=l118 lab=refresh_out_n}
T {minimum, slow node} 3960 808 0 1 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 3730 850 0 1 {name=s_refresh_out_n_phi1_p L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3750 850 0 1 {name=l119 lab=phi1_n}
N 3710 850 3620 850 {}
C {lab_pin.sym} 3620 850 0 0 {name=l120 lab=vdd}
N 3710 820 3710 800 {}
N 3710 880 3710 900 {}
T {minimum, slow node} 3700 878 0 1 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 3990 1330 0 1 {name=s_refresh_ctrl_n_phi1_n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4010 1330 0 1 {name=l121 lab=phi1}
N 3970 1330 3880 1330 {}
C {lab_pin.sym} 3880 1330 0 0 {name=l122 lab=vss}
N 3970 1300 3970 1280 {}
N 3710 1280 3970 1280 {}
N 3970 1220 3970 1280 {}
N 3970 1360 3970 1380 {}
N 3710 1380 3970 1380 {}
T {minimum, slow node} 3960 1358 0 1 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 3730 1330 2 0 {name=s_refresh_ctrl_n_phi1_p L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3750 1330 0 1 {name=l123 lab=phi1_n}
N 3710 1330 3620 1330 {}
C {lab_pin.sym} 3620 1330 0 0 {name=l124 lab=vdd}
N 3710 1300 3710 1280 {}
N 3710 1360 3710 1380 {}
N 3410 1380 3710 1380 {}
T {minimum, slow node} 3700 1288 0 1 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 3990 1010 0 1 {name=s_refresh_out_n_phi2_n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4010 1010 0 1 {name=l125 lab=phi2}
N 3970 1010 3880 1010 {}
C {lab_pin.sym} 3880 1010 0 0 {name=l126 lab=vss}
N 3970 980 3970 960 {}
N 3710 960 3970 960 {}
N 3970 1040 3970 1060 {}
N 3710 1060 3970 1060 {}
N 3970 1060 4030 1060 {}
C {lab_pin.sym} 4030 1060 0 1 {name=l127 lab=vcm}
T {minimum, slow node} 3960 1038 0 1 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 3730 1010 2 0 {name=s_refresh_out_n_phi2_p L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3750 1010 0 1 {name=l128 lab=phi2_n}
N 3710 1010 3620 1010 {}
C {lab_pin.sym} 3620 1010 0 0 {name=l129 lab=vdd}
N 3710 980 3710 960 {}
N 3710 1040 3710 1060 {}
T {minimum, slow node} 3700 968 0 1 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 3990 1170 2 0 {name=s_refresh_ctrl_n_phi2_n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4010 1170 0 1 {name=l130 lab=phi2}
N 3970 1170 3880 1170 {}
C {lab_pin.sym} 3880 1170 0 0 {name=l131 lab=vss}
N 3970 1140 3970 1120 {}
N 3710 1120 3970 1120 {}
N 3970 1120 4030 1120 {}
C {lab_pin.sym} 4030 1120 0 1 {name=l132 lab=vbnl}
N 3970 1200 3970 1220 {}
N 3710 1220 3970 1220 {}
C {lab_wire.sym} 3720 1220 0 1 {name=l133 lab=refresh_ctrl_n}
T {minimum, slow node} 3960 1128 0 1 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 3730 1170 0 1 {name=s_refresh_ctrl_n_phi2_p L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3750 1170 0 1 {name=l134 lab=phi2_n}
N 3710 1170 3620 1170 {}
C {lab_pin.sym} 3620 1170 0 0 {name=l135 lab=vdd}
N 3710 1140 3710 1120 {}
N 3710 1200 3710 1220 {}
T {minimum, slow node} 3700 1198 0 1 0.2 0.2 {}

T {preset} 4060 80 0 0 0.3 0.3 {}
T {high from power-up until the bias has settled} 4060 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4180 220 0 0 {name=s_preset_outp L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 4200 190 4200 160 {}
N 4200 160 4280 160 {}
C {lab_pin.sym} 4280 160 0 1 {name=l140 lab=outp}
N 4200 250 4200 280 {}
N 4200 280 4280 280 {}
C {lab_pin.sym} 4280 280 0 1 {name=l141 lab=vcm}
N 4160 220 4100 220 {}
C {lab_pin.sym} 4100 220 0 0 {name=l142 lab=preset}
N 4200 220 4240 220 {}
C {lab_pin.sym} 4240 220 0 1 {name=l143 lab=vss}
T {4/0.15: holds the outputs within a few mV of vcm} 4300 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4180 390 0 0 {name=s_preset_outn L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 4200 360 4200 330 {}
N 4200 330 4280 330 {}
C {lab_pin.sym} 4280 330 0 1 {name=l144 lab=outn}
N 4200 420 4200 450 {}
N 4200 450 4280 450 {}
C {lab_pin.sym} 4280 450 0 1 {name=l145 lab=vcm}
N 4160 390 4100 390 {}
C {lab_pin.sym} 4100 390 0 0 {name=l146 lab=preset}
N 4200 390 4240 390 {}
C {lab_pin.sym} 4240 390 0 1 {name=l147 lab=vss}
T {4/0.15, as outp} 4300 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4180 560 0 0 {name=s_preset_cmfb L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 4200 530 4200 500 {}
N 4200 500 4280 500 {}
C {lab_pin.sym} 4280 500 0 1 {name=l148 lab=cmfb}
N 4200 590 4200 620 {}
N 4200 620 4280 620 {}
C {lab_pin.sym} 4280 620 0 1 {name=l149 lab=vbnl}
N 4160 560 4100 560 {}
C {lab_pin.sym} 4100 560 0 0 {name=l150 lab=preset}
N 4200 560 4240 560 {}
C {lab_pin.sym} 4240 560 0 1 {name=l151 lab=vss}
T {minimum: the control node to its reference} 4300 540 0 0 0.2 0.2 {}
