v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {symbols/nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=m}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 lab=a}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=select}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {nfin=2: passes a while select is high} 60 -60 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 300 0 0 0 {name=N2 model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 320 30 0 1 {name=l5 lab=m}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l6 lab=a}
C {devices/lab_pin.sym} 280 0 0 0 {name=l7 lab=selectb}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=vdd}
T {nfin=2: matches N1} 360 -60 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 600 0 0 0 {name=N3 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l9 lab=m}
C {devices/lab_pin.sym} 620 30 0 1 {name=l10 lab=b}
C {devices/lab_pin.sym} 580 0 0 0 {name=l11 lab=selectb}
C {devices/lab_pin.sym} 620 0 0 1 {name=l12 lab=vss}
T {nfin=2: passes b while selectb is high} 660 -60 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 900 0 0 0 {name=N4 model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 920 30 0 1 {name=l13 lab=m}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l14 lab=b}
C {devices/lab_pin.sym} 880 0 0 0 {name=l15 lab=select}
C {devices/lab_pin.sym} 920 0 0 1 {name=l16 lab=vdd}
T {nfin=2: matches N3} 960 -60 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 0 200 0 0 {name=N5 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 20 170 0 1 {name=l17 lab=mb}
C {devices/lab_pin.sym} 20 230 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} -20 200 0 0 {name=l19 lab=m}
C {devices/lab_pin.sym} 20 200 0 1 {name=l20 lab=vss}
T {nfin=2: drives the output inverter only} 60 140 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 300 200 0 0 {name=N6 model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 320 230 0 1 {name=l21 lab=mb}
C {devices/lab_pin.sym} 320 170 0 1 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 280 200 0 0 {name=l23 lab=m}
C {devices/lab_pin.sym} 320 200 0 1 {name=l24 lab=vdd}
T {nfin=2: as N5} 360 140 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 600 200 0 0 {name=N7 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 620 170 0 1 {name=l25 lab=y}
C {devices/lab_pin.sym} 620 230 0 1 {name=l26 lab=vss}
C {devices/lab_pin.sym} 580 200 0 0 {name=l27 lab=mb}
C {devices/lab_pin.sym} 620 200 0 1 {name=l28 lab=vss}
T {nfin=2: drives one latch input of 8 fins and a transmission gate, 125 ps bits} 660 140 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 900 200 0 0 {name=N8 model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 920 230 0 1 {name=l29 lab=y}
C {devices/lab_pin.sym} 920 170 0 1 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 880 200 0 0 {name=l31 lab=mb}
C {devices/lab_pin.sym} 920 200 0 1 {name=l32 lab=vdd}
T {nfin=2: as N7} 960 140 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 -100 0 0 {name=p1 lab=a}
C {devices/ipin.sym} -300 -60 0 0 {name=p2 lab=b}
C {devices/ipin.sym} -300 -20 0 0 {name=p3 lab=select}
C {devices/ipin.sym} -300 20 0 0 {name=p4 lab=selectb}
C {devices/opin.sym} -300 60 0 0 {name=p5 lab=y}
C {devices/iopin.sym} -300 100 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -300 140 0 0 {name=p7 lab=vss}
