v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=in}
C {devices/ipin.sym} -400 -260 0 0 {name=p2 lab=reference}
C {devices/ipin.sym} -400 -220 0 0 {name=p3 lab=clock}
C {devices/ipin.sym} -400 -180 0 0 {name=p4 lab=enable}
C {devices/opin.sym} -400 -140 0 0 {name=p5 lab=q}
C {devices/opin.sym} -400 -100 0 0 {name=p6 lab=qb}
C {devices/iopin.sym} -400 -60 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 -20 0 0 {name=p8 lab=vss}
C {symbols/pfet.sym} 0 0 0 0 {name=Nckp model=pmos_lvt nfin=8}
C {devices/lab_pin.sym} 20 30 0 1 {name=l8 lab=clockb}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l10 lab=clock}
C {devices/lab_pin.sym} 20 0 0 1 {name=l11 lab=vdd}
T {nfin=8/8: inverts clock for the tail and the reset switches (about 16 fins of gate); fall of 6 ps at ss turns the tail on} 60 -20 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 0 100 0 0 {name=Nckn model=nmos_lvt nfin=8}
C {devices/lab_pin.sym} 20 70 0 1 {name=l12 lab=clockb}
C {devices/lab_pin.sym} 20 130 0 1 {name=l13 lab=vss}
C {devices/lab_pin.sym} -20 100 0 0 {name=l14 lab=clock}
C {devices/lab_pin.sym} 20 100 0 1 {name=l15 lab=vss}
C {symbols/pfet.sym} 400 0 0 0 {name=Ntail model=pmos_slvt nfin=8}
C {devices/lab_pin.sym} 420 30 0 1 {name=l16 lab=tail}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l17 lab=tail_supply}
C {devices/lab_pin.sym} 380 0 0 0 {name=l18 lab=clockb}
C {devices/lab_pin.sym} 420 0 0 1 {name=l19 lab=vdd}
T {nfin=8: tail, integration current; slvt for headroom at ss; 35 uW at 8 GHz} 460 -20 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 300 150 0 0 {name=Nin model=pmos_slvt nfin=8}
C {devices/lab_pin.sym} 320 180 0 1 {name=l20 lab=drain_in}
C {devices/lab_pin.sym} 320 120 0 1 {name=l21 lab=tail}
C {devices/lab_pin.sym} 280 150 0 0 {name=l22 lab=in}
C {devices/lab_pin.sym} 320 150 0 1 {name=l23 lab=vdd}
T {nfin=8: PMOS input pair at 0 to 0.45 V common mode; slvt for gm at ss; kickback 0.3 mV on the pad} 360 130 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 600 150 0 0 {name=Nref model=pmos_slvt nfin=8}
C {devices/lab_pin.sym} 620 180 0 1 {name=l24 lab=drain_ref}
C {devices/lab_pin.sym} 620 120 0 1 {name=l25 lab=tail}
C {devices/lab_pin.sym} 580 150 0 0 {name=l26 lab=reference}
C {devices/lab_pin.sym} 620 150 0 1 {name=l27 lab=vdd}
C {symbols/pfet.sym} 300 300 0 0 {name=Nlatpi model=pmos_slvt nfin=4}
C {devices/lab_pin.sym} 320 330 0 1 {name=l28 lab=latch_in}
C {devices/lab_pin.sym} 320 270 0 1 {name=l29 lab=drain_in}
C {devices/lab_pin.sym} 280 300 0 0 {name=l30 lab=latch_ref}
C {devices/lab_pin.sym} 320 300 0 1 {name=l31 lab=vdd}
T {nfin=4: cross-coupled PMOS; slvt so regeneration starts low at 0.665 V} 360 280 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 600 300 0 0 {name=Nlatpr model=pmos_slvt nfin=4}
C {devices/lab_pin.sym} 620 330 0 1 {name=l32 lab=latch_ref}
C {devices/lab_pin.sym} 620 270 0 1 {name=l33 lab=drain_ref}
C {devices/lab_pin.sym} 580 300 0 0 {name=l34 lab=latch_in}
C {devices/lab_pin.sym} 620 300 0 1 {name=l35 lab=vdd}
C {symbols/nfet.sym} 300 450 0 0 {name=Nlatni model=nmos_slvt nfin=4}
C {devices/lab_pin.sym} 320 420 0 1 {name=l36 lab=latch_in}
C {devices/lab_pin.sym} 320 480 0 1 {name=l37 lab=vss}
C {devices/lab_pin.sym} 280 450 0 0 {name=l38 lab=latch_ref}
C {devices/lab_pin.sym} 320 450 0 1 {name=l39 lab=vss}
T {nfin=4: cross-coupled NMOS; slvt, same reason} 360 430 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 600 450 0 0 {name=Nlatnr model=nmos_slvt nfin=4}
C {devices/lab_pin.sym} 620 420 0 1 {name=l40 lab=latch_ref}
C {devices/lab_pin.sym} 620 480 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} 580 450 0 0 {name=l42 lab=latch_in}
C {devices/lab_pin.sym} 620 450 0 1 {name=l43 lab=vss}
C {symbols/nfet.sym} 900 300 0 0 {name=Nrsti model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 920 270 0 1 {name=l44 lab=latch_in}
C {devices/lab_pin.sym} 920 330 0 1 {name=l45 lab=vss}
C {devices/lab_pin.sym} 880 300 0 0 {name=l46 lab=clockb}
C {devices/lab_pin.sym} 920 300 0 1 {name=l47 lab=vss}
T {nfin=2: resets the output to vss in the 62 ps low phase} 960 280 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 1200 300 0 0 {name=Nrstr model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l48 lab=latch_ref}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l49 lab=vss}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l50 lab=clockb}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l51 lab=vss}
C {symbols/nfet.sym} 900 500 0 0 {name=Nrstxi model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 920 470 0 1 {name=l52 lab=drain_in}
C {devices/lab_pin.sym} 920 530 0 1 {name=l53 lab=vss}
C {devices/lab_pin.sym} 880 500 0 0 {name=l54 lab=clockb}
C {devices/lab_pin.sym} 920 500 0 1 {name=l55 lab=vss}
T {nfin=2: resets the pair drain to vss, removes memory} 960 480 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 1200 500 0 0 {name=Nrstxr model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 1220 470 0 1 {name=l56 lab=drain_ref}
C {devices/lab_pin.sym} 1220 530 0 1 {name=l57 lab=vss}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l58 lab=clockb}
C {devices/lab_pin.sym} 1220 500 0 1 {name=l59 lab=vss}
C {symbols/pfet.sym} 900 700 0 0 {name=Nbufpr model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 920 730 0 1 {name=l60 lab=setb}
C {devices/lab_pin.sym} 920 670 0 1 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 880 700 0 0 {name=l62 lab=latch_ref}
C {devices/lab_pin.sym} 920 700 0 1 {name=l63 lab=vdd}
T {nfin=4/4: buffers the latch output, equal load on both sides} 960 680 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 900 800 0 0 {name=Nbufnr model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 920 770 0 1 {name=l64 lab=setb}
C {devices/lab_pin.sym} 920 830 0 1 {name=l65 lab=vss}
C {devices/lab_pin.sym} 880 800 0 0 {name=l66 lab=latch_ref}
C {devices/lab_pin.sym} 920 800 0 1 {name=l67 lab=vss}
C {symbols/pfet.sym} 1200 700 0 0 {name=Nbufpi model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 1220 730 0 1 {name=l68 lab=resetb}
C {devices/lab_pin.sym} 1220 670 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 1180 700 0 0 {name=l70 lab=latch_in}
C {devices/lab_pin.sym} 1220 700 0 1 {name=l71 lab=vdd}
C {symbols/nfet.sym} 1200 800 0 0 {name=Nbufni model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l72 lab=resetb}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l73 lab=vss}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l74 lab=latch_in}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l75 lab=vss}
C {symbols/pfet.sym} 1500 0 0 0 {name=Nqup model=pmos_lvt nfin=8}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l76 lab=q}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l78 lab=setb}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l79 lab=vdd}
T {nfin=8/4: output drivers, q up from setb and down from latch_in directly, into about 2 fF} 1560 -20 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 1500 100 0 0 {name=Nqdown model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 1520 70 0 1 {name=l80 lab=q}
C {devices/lab_pin.sym} 1520 130 0 1 {name=l81 lab=vss}
C {devices/lab_pin.sym} 1480 100 0 0 {name=l82 lab=latch_in}
C {devices/lab_pin.sym} 1520 100 0 1 {name=l83 lab=vss}
C {symbols/pfet.sym} 1800 0 0 0 {name=Nqkeepp model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l84 lab=q}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l86 lab=qb}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l87 lab=vdd}
T {nfin=1: weak keeper, holds q and qb through the reset phase; the drivers overpower it} 1860 -20 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 1800 100 0 0 {name=Nqkeepn model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1820 70 0 1 {name=l88 lab=q}
C {devices/lab_pin.sym} 1820 130 0 1 {name=l89 lab=vss}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l90 lab=qb}
C {devices/lab_pin.sym} 1820 100 0 1 {name=l91 lab=vss}
C {symbols/pfet.sym} 1500 500 0 0 {name=Nqbup model=pmos_lvt nfin=8}
C {devices/lab_pin.sym} 1520 530 0 1 {name=l92 lab=qb}
C {devices/lab_pin.sym} 1520 470 0 1 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 1480 500 0 0 {name=l94 lab=resetb}
C {devices/lab_pin.sym} 1520 500 0 1 {name=l95 lab=vdd}
C {symbols/nfet.sym} 1500 600 0 0 {name=Nqbdown model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 1520 570 0 1 {name=l96 lab=qb}
C {devices/lab_pin.sym} 1520 630 0 1 {name=l97 lab=vss}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l98 lab=latch_ref}
C {devices/lab_pin.sym} 1520 600 0 1 {name=l99 lab=vss}
C {symbols/pfet.sym} 1800 500 0 0 {name=Nqbkeepp model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 1820 530 0 1 {name=l100 lab=qb}
C {devices/lab_pin.sym} 1820 470 0 1 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 1780 500 0 0 {name=l102 lab=q}
C {devices/lab_pin.sym} 1820 500 0 1 {name=l103 lab=vdd}
C {symbols/nfet.sym} 1800 600 0 0 {name=Nqbkeepn model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1820 570 0 1 {name=l104 lab=qb}
C {devices/lab_pin.sym} 1820 630 0 1 {name=l105 lab=vss}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l106 lab=q}
C {devices/lab_pin.sym} 1820 600 0 1 {name=l107 lab=vss}
C {symbols/pfet.sym} 400 -200 0 0 {name=Nenable model=pmos_slvt nfin=32}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l108 lab=tail_supply}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l110 lab=enableb}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l111 lab=vdd}
T {nfin=32: idle switch in series with the tail; four times the tail, so 2 mV resolves 2.4 ps later at ss (16 fins cost 4.8 ps); the clock pin load is the same in idle} 460 -220 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 0 -300 0 0 {name=Nenablep model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l112 lab=enableb}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l113 lab=vdd}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l114 lab=enable}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l115 lab=vdd}
T {nfin=1/1: static enable inverter} 60 -320 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 0 -200 0 0 {name=Nenablen model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l116 lab=enableb}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l117 lab=vss}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l118 lab=enable}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l119 lab=vss}
