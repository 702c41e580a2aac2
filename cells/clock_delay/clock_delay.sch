v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=in}
C {devices/opin.sym} -400 -360 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -400 -320 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -400 -280 0 0 {name=p4 lab=vss}
C {symbols/pfet.sym} 0 0 0 0 {name=N1p model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 lab=d1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=in}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {nfin=2: the spine tap's budgeted gate load} 70 50 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 0 120 0 0 {name=N1n model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 20 90 0 1 {name=l5 lab=d1}
C {devices/lab_pin.sym} 20 150 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} -20 120 0 0 {name=l7 lab=in}
C {devices/lab_pin.sym} 20 120 0 1 {name=l8 lab=vss}
C {symbols/pfet.sym} 300 0 0 0 {name=N2p model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 320 30 0 1 {name=l10 lab=d2}
C {devices/lab_pin.sym} 280 0 0 0 {name=l11 lab=d1}
C {devices/lab_pin.sym} 320 0 0 1 {name=l12 lab=vdd}
T {nfin=2: fan-out of one, so rise and fall stay matched at every corner} 370 50 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 300 120 0 0 {name=N2n model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 320 90 0 1 {name=l13 lab=d2}
C {devices/lab_pin.sym} 320 150 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 280 120 0 0 {name=l15 lab=d1}
C {devices/lab_pin.sym} 320 120 0 1 {name=l16 lab=vss}
C {symbols/pfet.sym} 600 0 0 0 {name=N3p model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 620 30 0 1 {name=l18 lab=d3}
C {devices/lab_pin.sym} 580 0 0 0 {name=l19 lab=d2}
C {devices/lab_pin.sym} 620 0 0 1 {name=l20 lab=vdd}
T {nfin=2: fan-out of one, so rise and fall stay matched at every corner} 670 50 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 600 120 0 0 {name=N3n model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 620 90 0 1 {name=l21 lab=d3}
C {devices/lab_pin.sym} 620 150 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} 580 120 0 0 {name=l23 lab=d2}
C {devices/lab_pin.sym} 620 120 0 1 {name=l24 lab=vss}
C {symbols/pfet.sym} 900 0 0 0 {name=N4p model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 920 30 0 1 {name=l26 lab=out}
C {devices/lab_pin.sym} 880 0 0 0 {name=l27 lab=d3}
C {devices/lab_pin.sym} 920 0 0 1 {name=l28 lab=vdd}
T {nfin=2: drives the deskew line's input stage} 970 50 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 900 120 0 0 {name=N4n model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 920 90 0 1 {name=l29 lab=out}
C {devices/lab_pin.sym} 920 150 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 880 120 0 0 {name=l31 lab=d3}
C {devices/lab_pin.sym} 920 120 0 1 {name=l32 lab=vss}
