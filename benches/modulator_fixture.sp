* supply ramp and bench references, each through its source impedance
vsup sup 0 pwl(0 0 0.5u {vdd})
rsup sup vdd 0.5
vcm0 cm0 0 pwl(0 0 0.5u {vdd/2})
rcm cm0 vcm 100
vrp0 rp0 0 pwl(0 0 0.5u {vdd/2 + 0.4})
rrp rp0 vrefp 100
vrn0 rn0 0 pwl(0 0 0.5u {vdd/2 - 0.4})
rrn rn0 vrefn 100
ibias vdd iref 10u
rbias vdd iref 10meg

* input, a quarter of full scale
vxp0 xp0 0 pwl(0 0 0.5u {vdd/2 + 0.1})
rxp xp0 xp 200
vxn0 xn0 0 pwl(0 0 0.5u {vdd/2 - 0.1})
rxn xn0 xn 200

* preset from the host, high with the supply and for 1 us after it is up
vpreset0 preset0 0 pwl(0 0 0.5u {vdd} 1.5u {vdd} 1.501u 0)
rpreset preset0 preset 100

* 5.12 MHz clock, 1 ns edges, starting once the supply is up
vclk0 clk0 0 pulse(0 {vdd} {start} 1n 1n {period/2 - 1n} {period})
rclk clk0 clk 100

xmod xp xn vrefp vrefn vcm iref clk preset d vdd 0 modulator

* the port load that the datasheet states for d
cd d 0 1p
xloads xmod.xloop.xint1.s1p xmod.xloop.xint1.s1n xmod.xloop.xint1.t1p xmod.xloop.xint1.t1n
+ xmod.i1p xmod.i1n xmod.vg1p xmod.vg1n xmod.xloop.xint2.s2p xmod.xloop.xint2.s2n xmod.i2p xmod.i2n
+ xmod.xloop.xint2.vg2p xmod.xloop.xint2.vg2n xmod.xloop.xsum.sbp xmod.xloop.xsum.sbn xmod.sump xmod.sumn
+ xmod.xloop.vcmi 0 loop_filter_loads

* the latch's regeneration starts from a few millivolts on nodes near vdd, so the default
* tolerance steps across it and trapezoidal ringing flips decisions; Gear with reltol=3e-4
* keeps every decision with the summing node (1e-3 does not), and KLU cuts the solve time
.options method=gear reltol=3e-4 klu
