v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -160 0 0 1 {name=p1 lab=a}
C {iopin.sym} 160 0 0 0 {name=p2 lab=b}
C {ipin.sym} -160 120 0 0 {name=p3 lab=en}
C {ipin.sym} -160 -120 0 0 {name=p4 lab=en_n}
C {iopin.sym} 160 -120 0 0 {name=p5 lab=vdd}
C {iopin.sym} 160 120 0 0 {name=p6 lab=vss}
T {small virtual-ground side switch, nmos only} -160 -200 0 0 0.3 0.3 {}
T {en_n and vdd unused, kept so every switch cell has the same ports} -160 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 20 3 0 {name=Mn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {Mn 0.42/0.15: minimum, passes vcmi only} 60 50 0 0 0.2 0.2 {}
N -160 0 -30 0 {lab=a}
N 30 0 160 0 {lab=b}
N -160 120 0 120 {lab=en}
N 0 40 0 120 {lab=en}
N 0 0 0 -40 {lab=vss}
C {lab_pin.sym} 0 -40 0 1 {name=l1 lab=vss}
