v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: reference mirror, cascode bias lines and vcmi follower} -260 -540 0 0 0.45 0.45 {}
T {dc values at tt, 27 C with 10 uA into iref} -260 -490 0 0 0.2 0.2 {}
C {ipin.sym} -260 60 0 0 {name=p1 lab=iref}
C {opin.sym} 2140 -340 0 0 {name=p2 lab=vbn}
C {opin.sym} 2140 -280 0 0 {name=p3 lab=vbnc}
C {opin.sym} 2140 -220 0 0 {name=p4 lab=vbp}
C {opin.sym} 2140 -160 0 0 {name=p5 lab=vbpc}
C {opin.sym} 2140 -100 0 0 {name=p6 lab=vcmi}
C {iopin.sym} -260 -400 0 1 {name=p7 lab=vdd}
C {iopin.sym} -260 400 0 1 {name=p8 lab=vss}

N -260 -400 2100 -400 {lab=vdd}
N -260 400 2100 400 {lab=vss}

N -260 60 -110 60 {lab=iref}
N -110 60 20 60 {lab=iref}
N 20 60 140 60 {lab=iref}
N 20 60 20 150 {lab=iref}
T {~0.73V} -225 68 0 0 0.25 0.25 {}
T {10.1uA} 28 72 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=Mnref L=1 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {two n-units, 5 uA each} 30 328 0 0 0.2 0.2 {}
N -110 300 -20 300 {lab=vbn}
N 20 300 20 330 {lab=vss}
N 20 330 20 400 {lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 0 180 0 0 {name=Mncref L=0.5 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {two n-cascode units} 30 208 0 0 0.2 0.2 {}
N -20 180 -40 180 {lab=vbnc}
C {lab_pin.sym} -40 180 0 0 {name=l1 lab=vbnc}
N 20 180 140 180 {lab=vss}
N 20 210 20 240 {lab=nref}
N 20 240 20 270 {lab=nref}
N 20 240 50 240 {lab=nref}
C {lab_pin.sym} 50 240 0 1 {name=l2 lab=nref}
T {~0.20V} 111 232 0 0 0.25 0.25 {}

C {sky130_fd_pr/res_high_po_0p35.sym} -110 90 0 0 {name=Rlink L=1.2 model=res_high_po_0p35 spiceprefix=X mult=1}
T {isolates the diode node
from the bias line} -250 120 0 0 0.2 0.2 {}
N -130 90 -150 90 {lab=vss}
C {lab_pin.sym} -150 90 0 0 {name=l3 lab=vss}
N -110 120 -110 210 {lab=vbn}
N -110 210 -110 300 {lab=vbn}
C {lab_pin.sym} -110 210 0 0 {name=l4 lab=vbn}
T {~0.73V} -102 202 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8.sym} 730 -300 0 0 {name=Mstart L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {lifts vbnc while iref sits high,
vgs near -0.2 V once running} 760 -272 0 0 0.2 0.2 {}
N 750 -400 750 -330 {lab=vdd}
T {0uA} 758 -385 0 0 0.25 0.25 {}
N 710 -300 690 -300 {lab=iref}
C {lab_pin.sym} 690 -300 0 0 {name=l5 lab=iref}
N 750 -300 790 -300 {lab=vss}
C {lab_pin.sym} 790 -300 0 1 {name=l6 lab=vss}
N 750 -270 750 -90 {lab=vbnc}
N 750 -90 960 -90 {lab=vbnc}

C {sky130_fd_pr/pfet_01v8.sym} 940 -300 0 0 {name=Mpvbnc L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {p-unit} 970 -272 0 0 0.2 0.2 {}
N 960 -400 960 -330 {lab=vdd}
N 960 -330 960 -300 {lab=vdd}
T {5.04uA} 968 -385 0 0 0.25 0.25 {}
N 920 -300 900 -300 {lab=vbp}
C {lab_pin.sym} 900 -300 0 0 {name=l7 lab=vbp}
N 960 -270 960 -240 {lab=pvbnc}
N 960 -240 960 -210 {lab=pvbnc}
N 960 -240 990 -240 {lab=pvbnc}
C {lab_pin.sym} 990 -240 0 1 {name=l8 lab=pvbnc}
T {~1.55V} 1060 -247 0 0 0.25 0.25 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 940 -180 0 0 {name=Mpcvbnc L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {p-cascode unit} 970 -152 0 0 0.2 0.2 {}
N 920 -180 900 -180 {lab=vbpc}
C {lab_pin.sym} 900 -180 0 0 {name=l9 lab=vbpc}
N 960 -180 1000 -180 {lab=vdd}
C {lab_pin.sym} 1000 -180 0 1 {name=l10 lab=vdd}
N 960 -150 960 -90 {lab=vbnc}
N 960 -90 960 -60 {lab=vbnc}
N 960 -60 960 60 {lab=vbnc}
N 960 60 960 120 {lab=vbnc}
N 960 120 960 150 {lab=vbnc}

C {sky130_fd_pr/nfet_01v8.sym} 940 180 0 0 {name=Mdvbnc L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {n-cascode unit as diode} 970 208 0 0 0.2 0.2 {}
N 920 180 900 180 {lab=vbnc}
N 900 180 900 120 {lab=vbnc}
N 900 120 960 120 {lab=vbnc}
C {lab_pin.sym} 900 120 0 0 {name=l11 lab=vbnc}
T {~0.95V} 865 128 0 0 0.25 0.25 {}
N 960 180 1000 180 {lab=vss}
C {lab_pin.sym} 1000 180 0 1 {name=l12 lab=vss}
N 960 210 960 240 {lab=nset}
N 960 240 960 270 {lab=nset}
N 960 240 990 240 {lab=nset}
C {lab_pin.sym} 990 240 0 1 {name=l13 lab=nset}
T {~0.20V} 1051 232 0 0 0.25 0.25 {}

C {sky130_fd_pr/res_high_po_0p35.sym} 960 300 0 0 {name=Rnset L=39 model=res_high_po_0p35 spiceprefix=X mult=1}
T {0.2 V at 5 uA} 975 328 0 0 0.2 0.2 {}
N 940 300 940 330 {lab=vss}
N 940 330 960 330 {lab=vss}
N 960 330 960 400 {lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 330 300 0 0 {name=Mnvbp L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {n-unit} 360 328 0 0 0.2 0.2 {}
N 310 300 290 300 {lab=vbn}
C {lab_pin.sym} 290 300 0 0 {name=l14 lab=vbn}
N 350 300 350 330 {lab=vss}
N 350 330 350 400 {lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 330 180 0 0 {name=Mncvbp L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {n-cascode unit} 360 208 0 0 0.2 0.2 {}
N 310 180 290 180 {lab=vbnc}
C {lab_pin.sym} 290 180 0 0 {name=l15 lab=vbnc}
N 350 180 390 180 {lab=vss}
C {lab_pin.sym} 390 180 0 1 {name=l16 lab=vss}
N 350 210 350 240 {lab=nvbp}
N 350 240 350 270 {lab=nvbp}
N 350 240 380 240 {lab=nvbp}
C {lab_pin.sym} 380 240 0 1 {name=l17 lab=nvbp}
T {~0.20V} 441 232 0 0 0.25 0.25 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 330 -180 0 0 {name=Mpcvbp L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {p-cascode unit} 360 -152 0 0 0.2 0.2 {}
N 310 -180 290 -180 {lab=vbpc}
C {lab_pin.sym} 290 -180 0 0 {name=l18 lab=vbpc}
N 350 -180 390 -180 {lab=vdd}
C {lab_pin.sym} 390 -180 0 1 {name=l19 lab=vdd}
N 350 -150 350 -90 {lab=vbp}
N 350 -90 350 -60 {lab=vbp}
N 350 -60 350 60 {lab=vbp}
N 350 60 350 150 {lab=vbp}

C {sky130_fd_pr/pfet_01v8.sym} 330 -300 0 0 {name=Mpvbp L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {p-unit, drain at vdd - 0.25 V} 360 -272 0 0 0.2 0.2 {}
N 350 -400 350 -330 {lab=vdd}
N 350 -330 350 -300 {lab=vdd}
T {5.05uA} 358 -385 0 0 0.25 0.25 {}
N 310 -300 230 -300 {lab=vbp}
N 230 -300 230 -90 {lab=vbp}
N 230 -90 350 -90 {lab=vbp}
C {lab_pin.sym} 230 -90 0 0 {name=l20 lab=vbp}
T {~0.68V} 240 -84 0 0 0.25 0.25 {}
N 350 -270 350 -240 {lab=pvbp}
N 350 -240 350 -210 {lab=pvbp}
N 350 -240 380 -240 {lab=pvbp}
C {lab_pin.sym} 380 -240 0 1 {name=l21 lab=pvbp}
T {~1.54V} 441 -247 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8.sym} 530 300 0 0 {name=Mnvbpc L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {n-unit} 560 328 0 0 0.2 0.2 {}
N 510 300 490 300 {lab=vbn}
C {lab_pin.sym} 490 300 0 0 {name=l22 lab=vbn}
N 550 300 550 330 {lab=vss}
N 550 330 550 400 {lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 530 180 0 0 {name=Mncvbpc L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {n-cascode unit} 560 208 0 0 0.2 0.2 {}
N 510 180 490 180 {lab=vbnc}
C {lab_pin.sym} 490 180 0 0 {name=l23 lab=vbnc}
N 550 180 590 180 {lab=vss}
C {lab_pin.sym} 590 180 0 1 {name=l24 lab=vss}
N 550 210 550 240 {lab=nvbpc}
N 550 240 550 270 {lab=nvbpc}
N 550 240 580 240 {lab=nvbpc}
C {lab_pin.sym} 580 240 0 1 {name=l25 lab=nvbpc}
T {~0.20V} 650 232 0 0 0.25 0.25 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 530 -180 0 0 {name=Mdvbpc L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {p-cascode unit as diode} 560 -152 0 0 0.2 0.2 {}
N 510 -180 490 -180 {lab=vbpc}
N 490 -180 490 -120 {lab=vbpc}
N 490 -120 550 -120 {lab=vbpc}
C {lab_pin.sym} 490 -120 0 0 {name=l26 lab=vbpc}
T {~0.97V} 455 -110 0 0 0.25 0.25 {}
N 550 -180 590 -180 {lab=vdd}
C {lab_pin.sym} 590 -180 0 1 {name=l27 lab=vdd}
N 550 -150 550 -120 {lab=vbpc}
N 550 -120 550 -60 {lab=vbpc}
N 550 -60 550 60 {lab=vbpc}
N 550 60 550 150 {lab=vbpc}

C {sky130_fd_pr/res_high_po_0p35.sym} 550 -300 0 0 {name=Rpset L=48.4 model=res_high_po_0p35 spiceprefix=X mult=1}
T {0.25 V at 5 uA} 565 -272 0 0 0.2 0.2 {}
N 550 -400 550 -330 {lab=vdd}
T {5.06uA} 558 -385 0 0 0.25 0.25 {}
N 530 -300 510 -300 {lab=vss}
C {lab_pin.sym} 510 -300 0 0 {name=l28 lab=vss}
N 550 -270 550 -240 {lab=pset}
N 550 -240 550 -210 {lab=pset}
N 550 -240 580 -240 {lab=pset}
C {lab_pin.sym} 580 -240 0 1 {name=l29 lab=pset}
T {~1.55V} 641 -247 0 0 0.25 0.25 {}

C {sky130_fd_pr/pfet_01v8.sym} 1140 -300 0 0 {name=Mpcm L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {p-unit} 1170 -272 0 0 0.2 0.2 {}
N 1160 -400 1160 -330 {lab=vdd}
N 1160 -330 1160 -300 {lab=vdd}
T {5.06uA} 1168 -385 0 0 0.25 0.25 {}
N 1120 -300 1100 -300 {lab=vbp}
C {lab_pin.sym} 1100 -300 0 0 {name=l30 lab=vbp}
N 1160 -270 1160 -240 {lab=pcm}
N 1160 -240 1160 -210 {lab=pcm}
N 1160 -240 1190 -240 {lab=pcm}
C {lab_pin.sym} 1190 -240 0 1 {name=l31 lab=pcm}
T {~1.54V} 1242 -247 0 0 0.25 0.25 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 -180 0 0 {name=Mpccm L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {p-cascode unit} 1170 -152 0 0 0.2 0.2 {}
N 1120 -180 1100 -180 {lab=vbpc}
C {lab_pin.sym} 1100 -180 0 0 {name=l32 lab=vbpc}
N 1160 -180 1200 -180 {lab=vdd}
C {lab_pin.sym} 1200 -180 0 1 {name=l33 lab=vdd}
N 1160 -150 1160 0 {lab=cmref}
N 1160 0 1160 270 {lab=cmref}
N 1160 0 1340 0 {lab=cmref}
C {lab_pin.sym} 1160 0 0 0 {name=l34 lab=cmref}
T {~0.49V} 1168 6 0 0 0.25 0.25 {}
T {~9.8uA} 1168 140 0 0 0.25 0.25 {}

C {sky130_fd_pr/res_high_po_0p35.sym} 1340 -300 0 0 {name=Rcmtop L=276 model=res_high_po_0p35 spiceprefix=X mult=1}
T {divider share cancels
the sheet-resistance spread} 1355 -270 0 0 0.2 0.2 {}
N 1340 -400 1340 -330 {lab=vdd}
T {~4.7uA} 1348 -385 0 0 0.25 0.25 {}
N 1320 -300 1300 -300 {lab=vss}
C {lab_pin.sym} 1300 -300 0 0 {name=l35 lab=vss}
N 1340 -270 1340 -40 {lab=cmref}
N 1340 -40 1340 0 {lab=cmref}
N 1340 -40 1400 -40 {lab=cmref}
N 1400 -40 1400 -180 {lab=cmref}
N 1400 -180 1420 -180 {lab=cmref}

C {sky130_fd_pr/res_high_po_0p35.sym} 1160 300 0 0 {name=Rcmbot L=49.6 model=res_high_po_0p35 spiceprefix=X mult=1}
T {0.29 V from vdd,
0.21 V from 5 uA} 1175 328 0 0 0.2 0.2 {}
N 1140 300 1140 330 {lab=vss}
N 1140 330 1160 330 {lab=vss}
N 1160 330 1160 400 {lab=vss}

C {sky130_fd_pr/cap_mim_m3_1.sym} 1340 60 0 0 {name=Ccmref model=cap_mim_m3_1 W=20 L=25 MF=1 spiceprefix=X}
T {filters the divider} 1355 95 0 0 0.2 0.2 {}
N 1340 0 1340 30 {lab=cmref}
N 1340 90 1340 400 {lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 1540 -300 0 0 {name=Mptail L=1 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {four p-units, 20 uA} 1570 -272 0 0 0.2 0.2 {}
N 1560 -400 1560 -330 {lab=vdd}
N 1560 -330 1560 -300 {lab=vdd}
T {20.8uA} 1568 -385 0 0 0.25 0.25 {}
N 1520 -300 1500 -300 {lab=vbp}
C {lab_pin.sym} 1500 -300 0 0 {name=l36 lab=vbp}
N 1560 -270 1560 -240 {lab=tail}
N 1460 -240 1560 -240 {lab=tail}
N 1560 -240 1660 -240 {lab=tail}
N 1460 -240 1460 -210 {lab=tail}
N 1660 -240 1660 -210 {lab=tail}
C {lab_pin.sym} 1660 -240 0 1 {name=l37 lab=tail}
T {~1.10V} 1721 -247 0 0 0.25 0.25 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 -180 0 0 {name=Mpinp L=0.5 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {weak inversion
for gm} 1470 -150 0 0 0.2 0.2 {}
N 1460 -180 1560 -180 {lab=vdd}
N 1560 -180 1660 -180 {lab=vdd}
N 1560 -180 1560 -110 {lab=vdd}
C {lab_pin.sym} 1560 -110 0 1 {name=l38 lab=vdd}
N 1460 -150 1460 240 {lab=mirror}
N 1460 240 1460 270 {lab=mirror}
T {10.5uA} 1468 -60 0 0 0.25 0.25 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 -180 0 1 {name=Mpinn L=0.5 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {weak inversion
for gm} 1650 -150 0 1 0.2 0.2 {}
N 1700 -180 1720 -180 {lab=vcmi}
N 1720 -180 1720 -120 {lab=vcmi}
N 1720 -120 1660 -120 {lab=vcmi}
N 1660 -150 1660 -120 {lab=vcmi}
N 1660 -120 1660 20 {lab=vcmi}
N 1660 20 1660 270 {lab=vcmi}
C {lab_pin.sym} 1660 20 0 0 {name=l39 lab=vcmi}
T {~0.51V} 1668 26 0 0 0.25 0.25 {}
T {10.3uA} 1668 -60 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8.sym} 1480 300 0 1 {name=Mnmir L=1 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {mirror load} 1450 328 0 1 0.2 0.2 {}
N 1500 300 1520 300 {lab=mirror}
N 1520 300 1520 240 {lab=mirror}
N 1520 240 1460 240 {lab=mirror}
N 1520 300 1620 300 {lab=mirror}
C {lab_pin.sym} 1520 240 0 1 {name=l40 lab=mirror}
T {~0.73V} 1527 250 0 0 0.25 0.25 {}
N 1460 300 1460 330 {lab=vss}
N 1460 330 1460 400 {lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 1640 300 0 0 {name=Mnout L=1 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {mirror load} 1670 328 0 0 0.2 0.2 {}
N 1660 300 1660 330 {lab=vss}
N 1660 330 1660 400 {lab=vss}

N 1660 20 1800 20 {lab=vcmi}
N 1800 -100 1800 20 {lab=vcmi}
N 1800 20 1800 140 {lab=vcmi}
N 1800 140 1800 260 {lab=vcmi}
N 2100 -40 2100 80 {lab=vss}
N 2100 80 2100 200 {lab=vss}
N 2100 200 2100 320 {lab=vss}
N 2100 320 2100 400 {lab=vss}
T {hold vcmi against switch charge} 1815 -130 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 1880 -70 0 0 {name=Cvcmi0 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2030 -70 0 0 {name=Cvcmi1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 1800 -100 1880 -100 {lab=vcmi}
N 1880 -100 2030 -100 {lab=vcmi}
N 2030 -100 2140 -100 {lab=vcmi}
N 1880 -40 2030 -40 {lab=vss}
N 2030 -40 2100 -40 {lab=vss}

C {sky130_fd_pr/cap_mim_m3_1.sym} 1880 50 0 0 {name=Cvcmi2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2030 50 0 0 {name=Cvcmi3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 1800 20 1880 20 {lab=vcmi}
N 1880 20 2030 20 {lab=vcmi}
N 1880 80 2030 80 {lab=vss}
N 2030 80 2100 80 {lab=vss}

C {sky130_fd_pr/cap_mim_m3_1.sym} 1880 170 0 0 {name=Cvcmi4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2030 170 0 0 {name=Cvcmi5 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 1800 140 1880 140 {lab=vcmi}
N 1880 140 2030 140 {lab=vcmi}
N 1880 200 2030 200 {lab=vss}
N 2030 200 2100 200 {lab=vss}

C {sky130_fd_pr/cap_mim_m3_1.sym} 140 90 0 0 {name=Ciref model=cap_mim_m3_1 W=20 L=25 MF=1 spiceprefix=X}
T {sets the diode loop pole} 155 125 0 0 0.2 0.2 {}
N 140 120 140 180 {lab=vss}
N 140 180 140 400 {lab=vss}

C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 -30 0 0 {name=Cvbnc model=cap_mim_m3_1 W=20 L=25 MF=1 spiceprefix=X}
T {decoupling} 1055 8 0 0 0.2 0.2 {}
N 960 -60 1040 -60 {lab=vbnc}
C {lab_pin.sym} 1040 0 0 0 {name=l41 lab=vss}

C {sky130_fd_pr/cap_mim_m3_1.sym} 430 -30 0 0 {name=Cvbp model=cap_mim_m3_1 W=20 L=25 MF=1 spiceprefix=X}
T {decoupling to vdd
keeps vsg steady} 445 8 0 0 0.2 0.2 {}
N 350 -60 430 -60 {lab=vbp}
C {lab_pin.sym} 430 0 0 0 {name=l42 lab=vdd}

C {sky130_fd_pr/cap_mim_m3_1.sym} 630 -30 0 0 {name=Cvbpc model=cap_mim_m3_1 W=20 L=25 MF=1 spiceprefix=X}
T {decoupling to vdd
keeps vsg steady} 645 8 0 0 0.2 0.2 {}
N 550 -60 630 -60 {lab=vbpc}
C {lab_pin.sym} 630 0 0 0 {name=l43 lab=vdd}

N 2080 -340 2140 -340 {lab=vbn}
C {lab_pin.sym} 2080 -340 0 0 {name=l47 lab=vbn}
N 2080 -280 2140 -280 {lab=vbnc}
C {lab_pin.sym} 2080 -280 0 0 {name=l48 lab=vbnc}
N 2080 -220 2140 -220 {lab=vbp}
C {lab_pin.sym} 2080 -220 0 0 {name=l49 lab=vbp}
N 2080 -160 2140 -160 {lab=vbpc}
C {lab_pin.sym} 2080 -160 0 0 {name=l50 lab=vbpc}
