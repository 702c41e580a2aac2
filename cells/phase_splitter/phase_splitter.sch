v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=in}
C {devices/opin.sym} -400 -360 0 0 {name=p2 lab=ck}
C {devices/opin.sym} -400 -320 0 0 {name=p3 lab=ckb}
C {devices/iopin.sym} -400 -280 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 -240 0 0 {name=p5 lab=vss}
C {symbols/pfet.sym} 0 0 0 0 {name=Na1p model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=a}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=in}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {symbols/nfet.sym} 0 120 0 0 {name=Na1n model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 20 90 0 1 {name=l5 lab=a}
C {devices/lab_pin.sym} 20 150 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} -20 120 0 0 {name=l7 lab=in}
C {devices/lab_pin.sym} 20 120 0 1 {name=l8 lab=vss}
T {nfin=4: delay matched to the pass gate at every corner} 70 50 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 300 0 0 0 {name=Na2p model=pmos_lvt nfin=6}
C {devices/lab_pin.sym} 320 30 0 1 {name=l9 lab=ck}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 280 0 0 0 {name=l11 lab=a}
C {devices/lab_pin.sym} 320 0 0 1 {name=l12 lab=vdd}
C {symbols/nfet.sym} 300 120 0 0 {name=Na2n model=nmos_lvt nfin=6}
C {devices/lab_pin.sym} 320 90 0 1 {name=l13 lab=ck}
C {devices/lab_pin.sym} 320 150 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 280 120 0 0 {name=l15 lab=a}
C {devices/lab_pin.sym} 320 120 0 1 {name=l16 lab=vss}
T {nfin=6: slicer clock and deserialiser, about 4 fF} 370 50 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 0 400 0 0 {name=Ntgn model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 20 370 0 1 {name=l17 lab=b}
C {devices/lab_pin.sym} 20 430 0 1 {name=l18 lab=in}
C {devices/lab_pin.sym} -20 400 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 20 400 0 1 {name=l20 lab=vss}
T {nfin=1: always-on pass gate} 70 390 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 0 600 0 0 {name=Ntgp model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 20 630 0 1 {name=l21 lab=b}
C {devices/lab_pin.sym} 20 570 0 1 {name=l22 lab=in}
C {devices/lab_pin.sym} -20 600 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 20 600 0 1 {name=l24 lab=vdd}
C {symbols/pfet.sym} 300 400 0 0 {name=Nb1p model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 320 430 0 1 {name=l25 lab=ckb}
C {devices/lab_pin.sym} 320 370 0 1 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 280 400 0 0 {name=l27 lab=b}
C {devices/lab_pin.sym} 320 400 0 1 {name=l28 lab=vdd}
C {symbols/nfet.sym} 300 520 0 0 {name=Nb1n model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 320 490 0 1 {name=l29 lab=ckb}
C {devices/lab_pin.sym} 320 550 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 280 520 0 0 {name=l31 lab=b}
C {devices/lab_pin.sym} 320 520 0 1 {name=l32 lab=vss}
T {nfin=4: slicer clock, about 2 fF} 370 450 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 600 0 0 0 {name=Nx1p model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 620 30 0 1 {name=l33 lab=ckb}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 580 0 0 0 {name=l35 lab=ck}
C {devices/lab_pin.sym} 620 0 0 1 {name=l36 lab=vdd}
C {symbols/nfet.sym} 600 120 0 0 {name=Nx1n model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 620 90 0 1 {name=l37 lab=ckb}
C {devices/lab_pin.sym} 620 150 0 1 {name=l38 lab=vss}
C {devices/lab_pin.sym} 580 120 0 0 {name=l39 lab=ck}
C {devices/lab_pin.sym} 620 120 0 1 {name=l40 lab=vss}
T {nfin=2: weak cross-coupling aligns the crossings} 670 50 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 600 400 0 0 {name=Nx2p model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 620 430 0 1 {name=l41 lab=ck}
C {devices/lab_pin.sym} 620 370 0 1 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 580 400 0 0 {name=l43 lab=ckb}
C {devices/lab_pin.sym} 620 400 0 1 {name=l44 lab=vdd}
C {symbols/nfet.sym} 600 520 0 0 {name=Nx2n model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 620 490 0 1 {name=l45 lab=ck}
C {devices/lab_pin.sym} 620 550 0 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} 580 520 0 0 {name=l47 lab=ckb}
C {devices/lab_pin.sym} 620 520 0 1 {name=l48 lab=vss}
