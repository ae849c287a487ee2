v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator: resistor-loaded preamplifier, strongarm latch, nor sr latch} -60 -440 0 0 0.45 0.45 {}
T {the latch resolves while clk is high and resets while clk is low} -60 -395 0 0 0.25 0.25 {}
T {values at tt, 27 C, inputs at 0.81 V, clk low (reset)} -60 -365 0 0 0.2 0.2 {}
C {ipin.sym} -20 60 0 0 {name=p1 lab=inp}
C {ipin.sym} -20 160 0 0 {name=p2 lab=inn}
C {ipin.sym} -20 240 0 0 {name=p3 lab=clk}
C {opin.sym} 3920 -140 0 0 {name=p4 lab=v}
C {opin.sym} 3920 100 0 0 {name=p5 lab=v_n}
C {opin.sym} 4900 0 0 0 {name=p8 lab=d}
C {iopin.sym} -60 -300 0 1 {name=p6 lab=vdd}
C {iopin.sym} -60 340 0 1 {name=p7 lab=vss}

N -60 -300 3770 -300 {lab=vdd}
N -60 340 3770 340 {lab=vss}

N -20 60 100 60 {lab=inp}
N 100 60 160 60 {lab=inp}
N 100 120 100 340 {lab=vss}
T {~0.81V} 10 38 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 180 60 0 0 {name=m_pre_p L=0.5 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {lvt for headroom,
area for offset} 215 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 560 -200 0 1 {name=r_load_p L=300 model=res_high_po_0p35 spiceprefix=X mult=1}
T {310 kohm, gain about 6,
keeps outputs near vdd} 545 -292 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 580 60 0 1 {name=m_pre_n L=0.5 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {lvt for headroom,
area for offset} 545 250 0 1 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 -200 0 0 {name=r_load_n L=300 model=res_high_po_0p35 spiceprefix=X mult=1}
T {310 kohm, gain about 6,
keeps outputs near vdd} 215 -292 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 380 190 0 0 {name=r_pre_tail L=240 model=res_high_po_0p35 spiceprefix=X mult=1}
T {biased by the input
common mode, no bias line} 395 224 0 0 0.2 0.2 {}

N 200 -300 200 -230 {lab=vdd}
N 560 -300 560 -230 {lab=vdd}
N 180 -200 160 -200 {lab=vss}
C {lab_pin.sym} 160 -200 0 0 {name=l1 lab=vss}
N 580 -200 600 -200 {lab=vss}
C {lab_pin.sym} 600 -200 0 1 {name=l2 lab=vss}
T {0.73uA} 210 -162 0 0 0.25 0.25 {}
T {0.73uA} 550 -162 0 1 0.25 0.25 {}

N 200 -170 200 -120 {lab=pre_n}
N 200 -120 200 -80 {lab=pre_n}
N 200 -80 200 30 {lab=pre_n}
N 200 -120 230 -120 {lab=pre_n}
C {lab_pin.sym} 230 -120 0 1 {name=l3 lab=pre_n}
T {~1.58V} 235 -108 0 0 0.25 0.25 {}
N 200 -80 140 -80 {lab=pre_n}
N 140 -20 140 0 {lab=vss}
C {lab_pin.sym} 140 0 0 0 {name=l4 lab=vss}

N 560 -170 560 -120 {lab=pre_p}
N 560 -120 560 -80 {lab=pre_p}
N 560 -80 560 30 {lab=pre_p}
N 560 -120 530 -120 {lab=pre_p}
C {lab_pin.sym} 530 -120 0 0 {name=l5 lab=pre_p}
T {~1.58V} 525 -108 0 1 0.25 0.25 {}
N 560 -80 620 -80 {lab=pre_p}
N 620 -20 620 0 {lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l6 lab=vss}

N 200 60 380 60 {lab=vss}
N 380 60 560 60 {lab=vss}
N 380 60 380 20 {lab=vss}
C {lab_pin.sym} 380 20 0 1 {name=l7 lab=vss}

N 200 90 300 90 {lab=pre_tail}
N 300 90 380 90 {lab=pre_tail}
N 380 90 560 90 {lab=pre_tail}
N 380 90 380 160 {lab=pre_tail}
N 300 90 300 120 {lab=pre_tail}
C {lab_pin.sym} 300 120 0 0 {name=l8 lab=pre_tail}
T {~0.35V} 235 130 0 0 0.25 0.25 {}
T {1.47uA} 390 110 0 0 0.25 0.25 {}
N 380 220 380 340 {lab=vss}
N 360 190 360 220 {lab=vss}
N 360 220 380 220 {lab=vss}

N 600 60 660 60 {lab=inn}
N 660 60 700 60 {lab=inn}
C {lab_pin.sym} 700 60 0 1 {name=l9 lab=inn}
N 660 120 660 340 {lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=m_tail L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {enough for 0.6 ns at 1 mV} 1432 245 0 0 0.2 0.2 {}
N 1380 200 1360 200 {lab=clk}
C {lab_pin.sym} 1360 200 0 0 {name=l10 lab=clk}
N 1420 200 1420 230 {lab=vss}
N 1420 230 1420 340 {lab=vss}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 60 0 1 {name=m_in_p L=0.3 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {small to limit kickback,
offset divided by the gain} 1617 100 0 0 0.2 0.2 {}
N 1620 60 1640 60 {lab=pre_p}
C {lab_pin.sym} 1640 60 0 1 {name=l11 lab=pre_p}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 60 0 0 {name=m_in_n L=0.3 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {small to limit kickback,
offset divided by the gain} 1223 100 0 1 0.2 0.2 {}
N 1220 60 1200 60 {lab=pre_n}
C {lab_pin.sym} 1200 60 0 0 {name=l12 lab=pre_n}

N 1260 60 1420 60 {lab=vss}
N 1420 60 1580 60 {lab=vss}
N 1420 60 1420 20 {lab=vss}
C {lab_pin.sym} 1420 20 0 1 {name=l13 lab=vss}

N 1260 90 1420 90 {lab=tail}
N 1420 90 1580 90 {lab=tail}
N 1420 90 1420 130 {lab=tail}
N 1420 130 1420 170 {lab=tail}
C {lab_pin.sym} 1420 130 0 1 {name=l14 lab=tail}
T {~1.36V} 1430 142 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8.sym} 1560 -80 0 0 {name=m_latch_n_p L=0.3 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {regeneration,
long for matching} 1590 -52 0 0 0.2 0.2 {}
N 1580 -80 1680 -80 {lab=vss}
C {lab_pin.sym} 1680 -80 0 1 {name=l15 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1560 -220 0 0 {name=m_latch_p_p L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {regeneration,
long for matching} 1590 -292 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 -80 0 1 {name=m_latch_n_n L=0.3 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {regeneration,
long for matching} 1250 -52 0 1 0.2 0.2 {}
N 1260 -80 1160 -80 {lab=vss}
C {lab_pin.sym} 1160 -80 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -220 0 1 {name=m_latch_p_n L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {regeneration,
long for matching} 1250 -292 0 1 0.2 0.2 {}

N 1260 -300 1260 -250 {lab=vdd}
N 1260 -220 1260 -250 {lab=vdd}
N 1580 -300 1580 -250 {lab=vdd}
N 1580 -220 1580 -250 {lab=vdd}

N 1260 -190 1260 -170 {lab=on}
N 1260 -170 1260 -110 {lab=on}
N 1540 -220 1490 -220 {lab=on}
N 1540 -80 1490 -80 {lab=on}
N 1490 -220 1490 -170 {lab=on}
N 1490 -170 1490 -80 {lab=on}
N 1260 -170 1490 -170 {lab=on}
N 1260 -150 1230 -150 {lab=on}
C {lab_pin.sym} 1230 -150 0 0 {name=l41 lab=on}
T {~1.8V} 1250 -138 0 1 0.25 0.25 {}

N 1580 -190 1580 -130 {lab=op}
N 1580 -130 1580 -110 {lab=op}
N 1300 -220 1350 -220 {lab=op}
N 1300 -80 1350 -80 {lab=op}
N 1350 -220 1350 -130 {lab=op}
N 1350 -130 1350 -80 {lab=op}
N 1580 -130 1350 -130 {lab=op}
N 1580 -150 1610 -150 {lab=op}
C {lab_pin.sym} 1610 -150 0 1 {name=l42 lab=op}
T {~1.8V} 1590 -138 0 0 0.25 0.25 {}

N 1260 -50 1260 -10 {lab=xn}
N 1260 -10 1260 30 {lab=xn}
N 1580 -50 1580 -10 {lab=xp}
N 1580 -10 1580 30 {lab=xp}

C {sky130_fd_pr/pfet_01v8.sym} 1800 -220 0 1 {name=m_reset_o_p L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {precharge} 1790 -292 0 0 0.2 0.2 {}
N 1780 -300 1780 -250 {lab=vdd}
N 1780 -220 1780 -250 {lab=vdd}
N 1820 -220 1840 -220 {lab=clk}
C {lab_pin.sym} 1840 -220 0 1 {name=l17 lab=clk}
N 1780 -190 1580 -190 {lab=op}
N 1780 -190 1780 -160 {lab=op}
C {sky130_fd_pr/pfet_01v8.sym} 1990 -220 0 1 {name=m_reset_x_p L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {precharge, clears
the last decision} 1980 -292 0 0 0.2 0.2 {}
N 1970 -300 1970 -250 {lab=vdd}
N 1970 -220 1970 -250 {lab=vdd}
N 2010 -220 2030 -220 {lab=clk}
C {lab_pin.sym} 2030 -220 0 1 {name=l18 lab=clk}
N 1970 -190 1970 -100 {lab=xp}
N 1970 -100 1970 -10 {lab=xp}
N 1970 -10 1580 -10 {lab=xp}
N 1970 -100 1990 -100 {lab=xp}
C {lab_pin.sym} 1990 -100 0 1 {name=l19 lab=xp}
T {~1.8V} 1995 -88 0 0 0.25 0.25 {}
N 1970 50 1970 340 {lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 1040 -220 0 0 {name=m_reset_o_n L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {precharge} 1050 -292 0 1 0.2 0.2 {}
N 1060 -300 1060 -250 {lab=vdd}
N 1060 -220 1060 -250 {lab=vdd}
N 1020 -220 1000 -220 {lab=clk}
C {lab_pin.sym} 1000 -220 0 0 {name=l20 lab=clk}
N 1060 -190 1260 -190 {lab=on}
N 1060 -190 1060 -160 {lab=on}
C {sky130_fd_pr/pfet_01v8.sym} 850 -220 0 0 {name=m_reset_x_n L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {precharge, clears
the last decision} 860 -292 0 1 0.2 0.2 {}
N 870 -300 870 -250 {lab=vdd}
N 870 -220 870 -250 {lab=vdd}
N 830 -220 810 -220 {lab=clk}
C {lab_pin.sym} 810 -220 0 0 {name=l21 lab=clk}
N 870 -190 870 -100 {lab=xn}
N 870 -100 870 -10 {lab=xn}
N 870 -10 1260 -10 {lab=xn}
N 870 -100 850 -100 {lab=xn}
C {lab_pin.sym} 850 -100 0 0 {name=l22 lab=xn}
T {~1.8V} 845 -88 0 1 0.25 0.25 {}
N 870 50 870 340 {lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 2640 200 0 1 {name=m_buffer_n_p L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {buffer} 2609 228 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2640 -220 0 1 {name=m_buffer_p_p L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {buffer} 2609 -190 0 1 0.2 0.2 {}
N 2620 -300 2620 -250 {lab=vdd}
N 2620 -220 2620 -250 {lab=vdd}
N 2620 -190 2620 0 {lab=bp}
N 2620 0 2620 170 {lab=bp}
N 2620 200 2620 230 {lab=vss}
N 2620 230 2620 340 {lab=vss}
N 2660 -220 2730 -220 {lab=op}
N 2660 200 2730 200 {lab=op}
N 2730 -220 2730 0 {lab=op}
N 2730 0 2730 200 {lab=op}
N 2730 0 2750 0 {lab=op}
C {lab_pin.sym} 2750 0 0 1 {name=l23 lab=op}
N 2620 0 2560 0 {lab=bp}
N 2560 0 2520 0 {lab=bp}
C {lab_pin.sym} 2520 0 0 0 {name=l24 lab=bp}
T {~0V} 2515 -30 0 1 0.25 0.25 {}
N 2560 60 2560 80 {lab=vss}
C {lab_pin.sym} 2560 80 0 0 {name=l25 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 2240 200 0 0 {name=m_buffer_n_n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {buffer} 2271 228 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 -220 0 0 {name=m_buffer_p_n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {buffer} 2271 -190 0 0 0.2 0.2 {}
N 2260 -300 2260 -250 {lab=vdd}
N 2260 -220 2260 -250 {lab=vdd}
N 2260 -190 2260 0 {lab=bn}
N 2260 0 2260 170 {lab=bn}
N 2260 200 2260 230 {lab=vss}
N 2260 230 2260 340 {lab=vss}
N 2220 -220 2150 -220 {lab=on}
N 2220 200 2150 200 {lab=on}
N 2150 -220 2150 0 {lab=on}
N 2150 0 2150 200 {lab=on}
N 2150 0 2130 0 {lab=on}
C {lab_pin.sym} 2130 0 0 0 {name=l26 lab=on}
N 2260 0 2320 0 {lab=bn}
N 2320 0 2360 0 {lab=bn}
C {lab_pin.sym} 2360 0 0 1 {name=l27 lab=bn}
T {~0V} 2365 -30 0 0 0.25 0.25 {}
N 2320 60 2320 80 {lab=vss}
C {lab_pin.sym} 2320 80 0 1 {name=l28 lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 3100 -220 0 0 {name=m_nor_pa_v L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {nor pull-up} 3131 -192 0 0 0.2 0.2 {}
N 3120 -300 3120 -250 {lab=vdd}
N 3120 -220 3120 -250 {lab=vdd}
N 3080 -220 2830 -220 {lab=bn}
N 2830 -220 2830 0 {lab=bn}
N 2830 0 2830 200 {lab=bn}
N 2830 200 2880 200 {lab=bn}
N 2830 0 2850 0 {lab=bn}
C {lab_pin.sym} 2850 0 0 1 {name=l29 lab=bn}
N 3120 -190 3120 -160 {lab=stack_v}
N 3120 -160 3120 -130 {lab=stack_v}
N 3120 -160 3150 -160 {lab=stack_v}
C {lab_pin.sym} 3150 -160 0 1 {name=l30 lab=stack_v}
C {sky130_fd_pr/pfet_01v8.sym} 3140 -100 0 1 {name=m_nor_pb_v L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {nor pull-up} 3106 -70 0 1 0.2 0.2 {}
N 3120 -100 3020 -100 {lab=vdd}
C {lab_pin.sym} 3020 -100 0 0 {name=l31 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2900 200 0 0 {name=m_nor_na_v L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {nor pull-down} 2931 228 0 0 0.2 0.2 {}
N 2920 200 2920 230 {lab=vss}
N 2920 230 2920 340 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3140 200 0 1 {name=m_nor_nb_v L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {nor pull-down} 3109 228 0 1 0.2 0.2 {}
N 3120 200 3120 230 {lab=vss}
N 3120 230 3120 340 {lab=vss}
N 3120 -70 3120 20 {lab=v}
N 3120 20 3120 120 {lab=v}
N 3120 120 3120 170 {lab=v}
N 2920 170 3120 170 {lab=v}
N 3120 120 3090 120 {lab=v}
C {lab_pin.sym} 3090 120 0 0 {name=l32 lab=v}
N 3160 -100 3210 -100 {lab=v_n}
N 3160 200 3210 200 {lab=v_n}
N 3210 -100 3210 60 {lab=v_n}
N 3210 60 3210 200 {lab=v_n}

C {sky130_fd_pr/pfet_01v8.sym} 3460 -220 0 1 {name=m_nor_pa_v_n L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {nor pull-up} 3429 -192 0 1 0.2 0.2 {}
N 3440 -300 3440 -250 {lab=vdd}
N 3440 -220 3440 -250 {lab=vdd}
N 3480 -220 3730 -220 {lab=bp}
N 3730 -220 3730 0 {lab=bp}
N 3730 0 3730 200 {lab=bp}
N 3730 200 3680 200 {lab=bp}
N 3730 0 3710 0 {lab=bp}
C {lab_pin.sym} 3710 0 0 0 {name=l33 lab=bp}
N 3440 -190 3440 -160 {lab=stack_v_n}
N 3440 -160 3440 -130 {lab=stack_v_n}
N 3440 -160 3410 -160 {lab=stack_v_n}
C {lab_pin.sym} 3410 -160 0 0 {name=l34 lab=stack_v_n}
C {sky130_fd_pr/pfet_01v8.sym} 3420 -100 0 0 {name=m_nor_pb_v_n L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {nor pull-up} 3454 -70 0 0 0.2 0.2 {}
N 3440 -100 3540 -100 {lab=vdd}
C {lab_pin.sym} 3540 -100 0 1 {name=l35 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3660 200 0 1 {name=m_nor_na_v_n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {nor pull-down} 3629 228 0 1 0.2 0.2 {}
N 3640 200 3640 230 {lab=vss}
N 3640 230 3640 340 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3420 200 0 0 {name=m_nor_nb_v_n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {nor pull-down} 3451 228 0 0 0.2 0.2 {}
N 3440 200 3440 230 {lab=vss}
N 3440 230 3440 340 {lab=vss}
N 3440 -70 3440 60 {lab=v_n}
N 3440 60 3440 120 {lab=v_n}
N 3440 120 3440 170 {lab=v_n}
N 3440 170 3640 170 {lab=v_n}
N 3440 120 3470 120 {lab=v_n}
C {lab_pin.sym} 3470 120 0 1 {name=l36 lab=v_n}
N 3400 -100 3350 -100 {lab=v}
N 3400 200 3350 200 {lab=v}
N 3350 -100 3350 20 {lab=v}
N 3350 20 3350 200 {lab=v}

N 3120 20 3350 20 {lab=v}
N 3440 60 3210 60 {lab=v_n}

N 1780 -100 1780 -80 {lab=vss}
C {lab_pin.sym} 1780 -80 0 1 {name=l37 lab=vss}
N 1060 -100 1060 -80 {lab=vss}
C {lab_pin.sym} 1060 -80 0 0 {name=l38 lab=vss}
N 3840 -140 3920 -140 {lab=v}
N 3840 -80 3840 -60 {lab=vss}
C {lab_pin.sym} 3840 -60 0 0 {name=l39 lab=vss}
N 3840 100 3920 100 {lab=v_n}
N 3840 160 3840 180 {lab=vss}
C {lab_pin.sym} 3840 180 0 0 {name=l40 lab=vss}
T {v and v_n hold the last
decision through reset} 3855 0 0 0 0.25 0.25 {}

N 3770 -300 4900 -300 {lab=vdd}
N 3770 340 4900 340 {lab=vss}
T {port buffer} 4240 -390 0 0 0.3 0.3 {}
T {the port's load stays off v, which gates the dac} 4240 -355 0 0 0.2 0.2 {}
C {lab_pin.sym} 4220 0 0 0 {name=l43 lab=v_n}
N 4220 0 4260 0 {lab=v_n}

C {sky130_fd_pr/pfet_01v8.sym} 4300 -150 0 0 {name=m_port_p1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 4320 -300 4320 -180 {lab=vdd}
N 4320 -150 4320 -180 {lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4300 150 0 0 {name=m_port_n1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 4320 150 4320 180 {lab=vss}
N 4320 180 4320 340 {lab=vss}
N 4280 -150 4260 -150 {lab=v_n}
N 4260 -150 4260 150 {lab=v_n}
N 4260 150 4280 150 {lab=v_n}
N 4320 -120 4320 120 {lab=port_a}
T {minimum, loads v_n
as clkgen loads v} 4330 188 0 0 0.2 0.2 {}
N 4320 0 4460 0 {lab=port_a}
C {lab_wire.sym} 4400 0 0 0 {name=l44 lab=port_a}

C {sky130_fd_pr/pfet_01v8.sym} 4500 -150 0 0 {name=m_port_p2 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 4520 -300 4520 -180 {lab=vdd}
N 4520 -150 4520 -180 {lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4500 150 0 0 {name=m_port_n2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 4520 150 4520 180 {lab=vss}
N 4520 180 4520 340 {lab=vss}
N 4480 -150 4460 -150 {lab=port_a}
N 4460 -150 4460 150 {lab=port_a}
N 4460 150 4480 150 {lab=port_a}
N 4520 -120 4520 120 {lab=port_b}
T {fanout 5} 4530 188 0 0 0.2 0.2 {}
N 4520 0 4660 0 {lab=port_b}
C {lab_wire.sym} 4600 0 0 0 {name=l45 lab=port_b}

C {sky130_fd_pr/pfet_01v8.sym} 4700 -150 0 0 {name=m_port_p3 L=0.15 W=12 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 4720 -300 4720 -180 {lab=vdd}
N 4720 -150 4720 -180 {lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4700 150 0 0 {name=m_port_n3 L=0.15 W=5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 4720 150 4720 180 {lab=vss}
N 4720 180 4720 340 {lab=vss}
N 4680 -150 4660 -150 {lab=port_b}
N 4660 -150 4660 150 {lab=port_b}
N 4660 150 4680 150 {lab=port_b}
N 4720 -120 4720 120 {lab=d}
T {1 pF in 1.5 ns
at ss_cold} 4730 188 0 0 0.2 0.2 {}
N 4720 0 4900 0 {lab=d}
