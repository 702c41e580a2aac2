v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -100 0 0 {name=p1 lab=clock}
C {devices/ipin.sym} -300 -60 0 0 {name=p2 lab=enable}
C {devices/opin.sym} -300 -20 0 0 {name=p3 lab=out}
C {devices/iopin.sym} -300 20 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -300 60 0 0 {name=p5 lab=vss}
C {symbols/pfet.sym} 100 100 0 0 {name=Nclkinvp model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 80 100 0 0 {name=l1 lab=clock}
C {devices/lab_pin.sym} 120 130 0 1 {name=l2 lab=clockb}
C {devices/lab_pin.sym} 120 70 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 120 100 0 1 {name=l4 lab=vdd}
T {nfin=2: drives two latch gates} 210 60 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 520 100 0 0 {name=Nclkinvn model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 500 100 0 0 {name=l5 lab=clock}
C {devices/lab_pin.sym} 540 70 0 1 {name=l6 lab=clockb}
C {devices/lab_pin.sym} 540 130 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 540 100 0 1 {name=l8 lab=vss}
C {symbols/nfet.sym} 940 100 0 0 {name=Npassn model=nmos_lvt nfin=3}
C {devices/lab_pin.sym} 920 100 0 0 {name=l9 lab=clockb}
C {devices/lab_pin.sym} 960 70 0 1 {name=l10 lab=enable_held}
C {devices/lab_pin.sym} 960 130 0 1 {name=l11 lab=enable}
C {devices/lab_pin.sym} 960 100 0 1 {name=l12 lab=vss}
T {nfin=3: latch input, open while clock low; drives the NAND input} 1050 60 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 1360 100 0 0 {name=Npassp model=pmos_lvt nfin=3}
C {devices/lab_pin.sym} 1340 100 0 0 {name=l13 lab=clock}
C {devices/lab_pin.sym} 1380 130 0 1 {name=l14 lab=enable_held}
C {devices/lab_pin.sym} 1380 70 0 1 {name=l15 lab=enable}
C {devices/lab_pin.sym} 1380 100 0 1 {name=l16 lab=vdd}
C {symbols/pfet.sym} 1780 100 0 0 {name=Nfwdp model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 1760 100 0 0 {name=l17 lab=enable_held}
C {devices/lab_pin.sym} 1800 130 0 1 {name=l18 lab=enable_heldb}
C {devices/lab_pin.sym} 1800 70 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1800 100 0 1 {name=l20 lab=vdd}
T {nfin=1: latch forward} 1890 60 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 2200 100 0 0 {name=Nfwdn model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 2180 100 0 0 {name=l21 lab=enable_held}
C {devices/lab_pin.sym} 2220 70 0 1 {name=l22 lab=enable_heldb}
C {devices/lab_pin.sym} 2220 130 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 2220 100 0 1 {name=l24 lab=vss}
C {symbols/pfet.sym} 100 300 0 0 {name=Nkeepp model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 80 300 0 0 {name=l25 lab=enable_heldb}
C {devices/lab_pin.sym} 120 330 0 1 {name=l26 lab=enable_keep}
C {devices/lab_pin.sym} 120 270 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 120 300 0 1 {name=l28 lab=vdd}
T {nfin=1: keeper} 210 260 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 520 300 0 0 {name=Nkeepn model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 500 300 0 0 {name=l29 lab=enable_heldb}
C {devices/lab_pin.sym} 540 270 0 1 {name=l30 lab=enable_keep}
C {devices/lab_pin.sym} 540 330 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 540 300 0 1 {name=l32 lab=vss}
C {symbols/nfet.sym} 940 300 0 0 {name=Nkeepgaten model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 920 300 0 0 {name=l33 lab=clock}
C {devices/lab_pin.sym} 960 270 0 1 {name=l34 lab=enable_held}
C {devices/lab_pin.sym} 960 330 0 1 {name=l35 lab=enable_keep}
C {devices/lab_pin.sym} 960 300 0 1 {name=l36 lab=vss}
T {nfin=1: keeper gate, closed while clock high} 1050 260 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 1360 300 0 0 {name=Nkeepgatep model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 1340 300 0 0 {name=l37 lab=clockb}
C {devices/lab_pin.sym} 1380 330 0 1 {name=l38 lab=enable_held}
C {devices/lab_pin.sym} 1380 270 0 1 {name=l39 lab=enable_keep}
C {devices/lab_pin.sym} 1380 300 0 1 {name=l40 lab=vdd}
C {symbols/pfet.sym} 1780 300 0 0 {name=Ngatepa model=pmos_lvt nfin=3}
C {devices/lab_pin.sym} 1760 300 0 0 {name=l41 lab=clock}
C {devices/lab_pin.sym} 1800 330 0 1 {name=l42 lab=outb}
C {devices/lab_pin.sym} 1800 270 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 1800 300 0 1 {name=l44 lab=vdd}
T {pfin=3, nfin=6: stacked pull-down doubled so the gated pulse keeps its width} 1890 260 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 2200 300 0 0 {name=Ngatepb model=pmos_lvt nfin=3}
C {devices/lab_pin.sym} 2180 300 0 0 {name=l45 lab=enable_held}
C {devices/lab_pin.sym} 2220 330 0 1 {name=l46 lab=outb}
C {devices/lab_pin.sym} 2220 270 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 2220 300 0 1 {name=l48 lab=vdd}
C {symbols/nfet.sym} 100 500 0 0 {name=Ngatena model=nmos_lvt nfin=6}
C {devices/lab_pin.sym} 80 500 0 0 {name=l49 lab=clock}
C {devices/lab_pin.sym} 120 470 0 1 {name=l50 lab=outb}
C {devices/lab_pin.sym} 120 530 0 1 {name=l51 lab=gate_mid}
C {devices/lab_pin.sym} 120 500 0 1 {name=l52 lab=vss}
C {symbols/nfet.sym} 520 500 0 0 {name=Ngatenb model=nmos_lvt nfin=6}
C {devices/lab_pin.sym} 500 500 0 0 {name=l53 lab=enable_held}
C {devices/lab_pin.sym} 540 470 0 1 {name=l54 lab=gate_mid}
C {devices/lab_pin.sym} 540 530 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 540 500 0 1 {name=l56 lab=vss}
C {symbols/pfet.sym} 940 500 0 0 {name=Noutp model=pmos_lvt nfin=8}
C {devices/lab_pin.sym} 920 500 0 0 {name=l57 lab=outb}
C {devices/lab_pin.sym} 960 530 0 1 {name=l58 lab=out}
C {devices/lab_pin.sym} 960 470 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 960 500 0 1 {name=l60 lab=vdd}
T {nfin=8: 5 fF of lane clock load, full swing in the 62.5 ps high time at ss} 1050 460 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 1360 500 0 0 {name=Noutn model=nmos_lvt nfin=8}
C {devices/lab_pin.sym} 1340 500 0 0 {name=l61 lab=outb}
C {devices/lab_pin.sym} 1380 470 0 1 {name=l62 lab=out}
C {devices/lab_pin.sym} 1380 530 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1380 500 0 1 {name=l64 lab=vss}
