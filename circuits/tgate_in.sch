v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -160 0 0 1 {name=p1 lab=a}
C {iopin.sym} 160 0 0 0 {name=p2 lab=b}
C {ipin.sym} -160 200 0 0 {name=p3 lab=en}
C {ipin.sym} -160 -200 0 0 {name=p4 lab=en_n}
C {iopin.sym} 160 -200 0 0 {name=p5 lab=vdd}
C {iopin.sym} 160 200 0 0 {name=p6 lab=vss}
T {input and reference switch} -160 -280 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -120 1 0 {name=Mp L=0.35 W=10 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {Mp 10/0.35: carries the top of the range} 60 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 120 3 0 {name=Mn L=0.15 W=5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {Mn 5/0.15: about 3 kohm near 0.86 V at ss_cold, where the pmos is weak} 60 150 0 0 0.2 0.2 {}
N -160 0 -30 0 {lab=a}
N -30 -100 -30 0 {lab=a}
N -30 0 -30 100 {lab=a}
N 30 0 160 0 {lab=b}
N 30 -100 30 0 {lab=b}
N 30 0 30 100 {lab=b}
N -160 -200 0 -200 {lab=en_n}
N 0 -200 0 -140 {lab=en_n}
N -160 200 0 200 {lab=en}
N 0 140 0 200 {lab=en}
N 0 -100 0 -60 {lab=vdd}
N 0 100 0 60 {lab=vss}
C {lab_pin.sym} 0 -60 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 0 60 0 1 {name=l2 lab=vss}
