v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=pad}
C {devices/opin.sym} -400 -360 0 0 {name=p2 lab=clock_out}
C {devices/iopin.sym} -400 -320 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -400 -280 0 0 {name=p4 lab=vss}
C {devices/capa.sym} 0 0 0 0 {name=Ccouple value="\{20f*cap_scale\}"}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=pad}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=bias}
T {20 fF: ten times the amplifier input, so little of the pad swing is lost} 40 -10 0 0 0.2 0.2 {}
C {devices/res.sym} 0 200 0 0 {name=Rfeedback value="\{50e3*res_scale\}"}
C {devices/lab_pin.sym} 0 170 0 1 {name=l3 lab=amplified}
C {devices/lab_pin.sym} 0 230 0 1 {name=l4 lab=bias}
T {self-bias at the threshold; settles in about 2 ns, corner far below 8 GHz} 40 190 0 0 0.2 0.2 {}
C {devices/res.sym} 300 400 0 0 {name=Roffset value="\{400e3*res_scale\}"}
C {devices/lab_pin.sym} 300 370 0 1 {name=l5 lab=amplified}
C {devices/lab_pin.sym} 300 430 0 1 {name=l6 lab=vss}
T {offsets the idle bias by a few mV, so the idle clock rests at a logic level} 340 390 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 300 0 0 0 {name=Nampp model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 lab=amplified}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l8 lab=vdd}
C {devices/lab_pin.sym} 280 0 0 0 {name=l9 lab=bias}
C {devices/lab_pin.sym} 320 0 0 1 {name=l10 lab=vdd}
C {symbols/nfet.sym} 300 120 0 0 {name=Nampn model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 320 90 0 1 {name=l11 lab=amplified}
C {devices/lab_pin.sym} 320 150 0 1 {name=l12 lab=vss}
C {devices/lab_pin.sym} 280 120 0 0 {name=l13 lab=bias}
C {devices/lab_pin.sym} 320 120 0 1 {name=l14 lab=vss}
T {nfin=4: small-signal gain near 5 at 8 GHz} 370 50 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 600 0 0 0 {name=Nsquarep model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 620 30 0 1 {name=l15 lab=squared}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 580 0 0 0 {name=l17 lab=amplified}
C {devices/lab_pin.sym} 620 0 0 1 {name=l18 lab=vdd}
C {symbols/nfet.sym} 600 120 0 0 {name=Nsquaren model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 620 90 0 1 {name=l19 lab=squared}
C {devices/lab_pin.sym} 620 150 0 1 {name=l20 lab=vss}
C {devices/lab_pin.sym} 580 120 0 0 {name=l21 lab=amplified}
C {devices/lab_pin.sym} 620 120 0 1 {name=l22 lab=vss}
T {nfin=4: same ratio as the amplifier, so the same threshold} 670 50 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 900 0 0 0 {name=Nbufferp model=pmos_lvt nfin=26}
C {devices/lab_pin.sym} 920 30 0 1 {name=l23 lab=buffered}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 880 0 0 0 {name=l25 lab=squared}
C {devices/lab_pin.sym} 920 0 0 1 {name=l26 lab=vdd}
C {symbols/nfet.sym} 900 120 0 0 {name=Nbuffern model=nmos_lvt nfin=22}
C {devices/lab_pin.sym} 920 90 0 1 {name=l27 lab=buffered}
C {devices/lab_pin.sym} 920 150 0 1 {name=l28 lab=vss}
C {devices/lab_pin.sym} 880 120 0 0 {name=l29 lab=squared}
C {devices/lab_pin.sym} 920 120 0 1 {name=l30 lab=vss}
T {nfin=26/22: taper of 10 to the spine driver, P/N set for duty at tt} 970 50 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 1200 0 0 0 {name=Nspinep model=pmos_lvt nfin=144}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l31 lab=clock_out}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l33 lab=buffered}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l34 lab=vdd}
C {symbols/nfet.sym} 1200 120 0 0 {name=Nspinen model=nmos_lvt nfin=112}
C {devices/lab_pin.sym} 1220 90 0 1 {name=l35 lab=clock_out}
C {devices/lab_pin.sym} 1220 150 0 1 {name=l36 lab=vss}
C {devices/lab_pin.sym} 1180 120 0 0 {name=l37 lab=buffered}
C {devices/lab_pin.sym} 1220 120 0 1 {name=l38 lab=vss}
T {nfin=144/112: 260 fF of spine and taps with about 15 ps edges, P/N set for duty at tt} 1270 50 0 0 0.2 0.2 {}
