v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {symbols/pfet.sym} 0 0 0 0 {name=N1 model=pmos_slvt nfin=2}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=p1}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=d}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {slvt nfin=2: master input, half a static latch input on the odd slicer's q} 60 -60 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 300 0 0 0 {name=N2 model=pmos_slvt nfin=2}
C {devices/lab_pin.sym} 320 30 0 1 {name=l5 lab=x}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l6 lab=p1}
C {devices/lab_pin.sym} 280 0 0 0 {name=l7 lab=clock}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=vdd}
T {nfin=2: master clock gate beside x, open while clock is low} 360 -60 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 600 0 0 0 {name=N3 model=nmos_slvt nfin=2}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l9 lab=x}
C {devices/lab_pin.sym} 620 30 0 1 {name=l10 lab=n1}
C {devices/lab_pin.sym} 580 0 0 0 {name=l11 lab=clockb}
C {devices/lab_pin.sym} 620 0 0 1 {name=l12 lab=vss}
T {nfin=2: as N2} 660 -60 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 900 0 0 0 {name=N4 model=nmos_slvt nfin=2}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l13 lab=n1}
C {devices/lab_pin.sym} 920 30 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 880 0 0 0 {name=l15 lab=d}
C {devices/lab_pin.sym} 920 0 0 1 {name=l16 lab=vss}
T {nfin=2: as N1} 960 -60 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 0 200 0 0 {name=N5 model=pmos_slvt nfin=3}
C {devices/lab_pin.sym} 20 230 0 1 {name=l17 lab=p2}
C {devices/lab_pin.sym} 20 170 0 1 {name=l18 lab=vdd}
C {devices/lab_pin.sym} -20 200 0 0 {name=l19 lab=x}
C {devices/lab_pin.sym} 20 200 0 1 {name=l20 lab=vdd}
T {slvt nfin=3: slave input, drives a flop and a latch input or an output pin through the stack} 60 140 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 300 200 0 0 {name=N6 model=pmos_slvt nfin=3}
C {devices/lab_pin.sym} 320 230 0 1 {name=l21 lab=q}
C {devices/lab_pin.sym} 320 170 0 1 {name=l22 lab=p2}
C {devices/lab_pin.sym} 280 200 0 0 {name=l23 lab=clockb}
C {devices/lab_pin.sym} 320 200 0 1 {name=l24 lab=vdd}
T {nfin=3: slave clock gate beside q, open while clock is high} 360 140 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 600 200 0 0 {name=N7 model=nmos_slvt nfin=3}
C {devices/lab_pin.sym} 620 170 0 1 {name=l25 lab=q}
C {devices/lab_pin.sym} 620 230 0 1 {name=l26 lab=n2}
C {devices/lab_pin.sym} 580 200 0 0 {name=l27 lab=clock}
C {devices/lab_pin.sym} 620 200 0 1 {name=l28 lab=vss}
T {nfin=3: as N6} 660 140 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 900 200 0 0 {name=N8 model=nmos_slvt nfin=3}
C {devices/lab_pin.sym} 920 170 0 1 {name=l29 lab=n2}
C {devices/lab_pin.sym} 920 230 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 880 200 0 0 {name=l31 lab=x}
C {devices/lab_pin.sym} 920 200 0 1 {name=l32 lab=vss}
T {nfin=3: as N5} 960 140 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 -100 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -300 -60 0 0 {name=p2 lab=clock}
C {devices/ipin.sym} -300 -20 0 0 {name=p3 lab=clockb}
C {devices/opin.sym} -300 20 0 0 {name=p4 lab=q}
C {devices/iopin.sym} -300 60 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 100 0 0 {name=p6 lab=vss}
