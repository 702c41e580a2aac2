v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -100 0 0 {name=p1 lab=clock_in}
C {devices/opin.sym} -300 -60 0 0 {name=p2 lab=ck}
C {devices/opin.sym} -300 -20 0 0 {name=p3 lab=ckb}
C {devices/iopin.sym} -300 20 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -300 60 0 0 {name=p5 lab=vss}
C {symbols/pfet.sym} 100 100 0 0 {name=Na0p model=pmos_slvt nfin=2}
C {devices/lab_pin.sym} 80 100 0 0 {name=l1 lab=clock_in}
C {devices/lab_pin.sym} 120 130 0 1 {name=l2 lab=true_0}
C {devices/lab_pin.sym} 120 70 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 120 100 0 1 {name=l4 lab=vdd}
T {nfin=2: small input load, fans out to a1} 210 60 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 520 100 0 0 {name=Na0n model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 500 100 0 0 {name=l5 lab=clock_in}
C {devices/lab_pin.sym} 540 70 0 1 {name=l6 lab=true_0}
C {devices/lab_pin.sym} 540 130 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 540 100 0 1 {name=l8 lab=vss}
C {symbols/pfet.sym} 940 100 0 0 {name=Na1p model=pmos_slvt nfin=3}
C {devices/lab_pin.sym} 920 100 0 0 {name=l9 lab=true_0}
C {devices/lab_pin.sym} 960 130 0 1 {name=l10 lab=true_1}
C {devices/lab_pin.sym} 960 70 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 960 100 0 1 {name=l12 lab=vdd}
T {nfin=3: second inversion of the true path} 1050 60 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 1360 100 0 0 {name=Na1n model=nmos_lvt nfin=3}
C {devices/lab_pin.sym} 1340 100 0 0 {name=l13 lab=true_0}
C {devices/lab_pin.sym} 1380 70 0 1 {name=l14 lab=true_1}
C {devices/lab_pin.sym} 1380 130 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1380 100 0 1 {name=l16 lab=vss}
C {symbols/nfet.sym} 1780 100 0 0 {name=Nb0n model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 1760 100 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1800 70 0 1 {name=l18 lab=comp_0}
C {devices/lab_pin.sym} 1800 130 0 1 {name=l19 lab=clock_in}
C {devices/lab_pin.sym} 1800 100 0 1 {name=l20 lab=vss}
T {nfin=2: always-on gate, matches the delay of a0} 1890 60 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 2200 100 0 0 {name=Nb0p model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 2180 100 0 0 {name=l21 lab=vss}
C {devices/lab_pin.sym} 2220 130 0 1 {name=l22 lab=comp_0}
C {devices/lab_pin.sym} 2220 70 0 1 {name=l23 lab=clock_in}
C {devices/lab_pin.sym} 2220 100 0 1 {name=l24 lab=vdd}
C {symbols/pfet.sym} 100 300 0 0 {name=Nb1p model=pmos_slvt nfin=3}
C {devices/lab_pin.sym} 80 300 0 0 {name=l25 lab=comp_0}
C {devices/lab_pin.sym} 120 330 0 1 {name=l26 lab=comp_1}
C {devices/lab_pin.sym} 120 270 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 120 300 0 1 {name=l28 lab=vdd}
T {nfin=3: matches a1} 210 260 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 520 300 0 0 {name=Nb1n model=nmos_lvt nfin=3}
C {devices/lab_pin.sym} 500 300 0 0 {name=l29 lab=comp_0}
C {devices/lab_pin.sym} 540 270 0 1 {name=l30 lab=comp_1}
C {devices/lab_pin.sym} 540 330 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 540 300 0 1 {name=l32 lab=vss}
C {symbols/pfet.sym} 940 300 0 0 {name=Na2p model=pmos_slvt nfin=12}
C {devices/lab_pin.sym} 920 300 0 0 {name=l33 lab=true_1}
C {devices/lab_pin.sym} 960 330 0 1 {name=l34 lab=true_2}
C {devices/lab_pin.sym} 960 270 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 960 300 0 1 {name=l36 lab=vdd}
T {nfin=12: taper by 4 toward the spine driver} 1050 260 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 1360 300 0 0 {name=Na2n model=nmos_lvt nfin=12}
C {devices/lab_pin.sym} 1340 300 0 0 {name=l37 lab=true_1}
C {devices/lab_pin.sym} 1380 270 0 1 {name=l38 lab=true_2}
C {devices/lab_pin.sym} 1380 330 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1380 300 0 1 {name=l40 lab=vss}
C {symbols/pfet.sym} 1780 300 0 0 {name=Nb2p model=pmos_slvt nfin=12}
C {devices/lab_pin.sym} 1760 300 0 0 {name=l41 lab=comp_1}
C {devices/lab_pin.sym} 1800 330 0 1 {name=l42 lab=comp_2}
C {devices/lab_pin.sym} 1800 270 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 1800 300 0 1 {name=l44 lab=vdd}
T {matches a2} 1890 260 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 2200 300 0 0 {name=Nb2n model=nmos_lvt nfin=12}
C {devices/lab_pin.sym} 2180 300 0 0 {name=l45 lab=comp_1}
C {devices/lab_pin.sym} 2220 270 0 1 {name=l46 lab=comp_2}
C {devices/lab_pin.sym} 2220 330 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 2220 300 0 1 {name=l48 lab=vss}
C {symbols/pfet.sym} 100 500 0 0 {name=Na3p model=pmos_slvt nfin=48}
C {devices/lab_pin.sym} 80 500 0 0 {name=l49 lab=true_2}
C {devices/lab_pin.sym} 120 530 0 1 {name=l50 lab=true_3}
C {devices/lab_pin.sym} 120 470 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 120 500 0 1 {name=l52 lab=vdd}
T {nfin=48: taper by 4 toward the spine driver} 210 460 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 520 500 0 0 {name=Na3n model=nmos_lvt nfin=48}
C {devices/lab_pin.sym} 500 500 0 0 {name=l53 lab=true_2}
C {devices/lab_pin.sym} 540 470 0 1 {name=l54 lab=true_3}
C {devices/lab_pin.sym} 540 530 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 540 500 0 1 {name=l56 lab=vss}
C {symbols/pfet.sym} 940 500 0 0 {name=Nb3p model=pmos_slvt nfin=48}
C {devices/lab_pin.sym} 920 500 0 0 {name=l57 lab=comp_2}
C {devices/lab_pin.sym} 960 530 0 1 {name=l58 lab=comp_3}
C {devices/lab_pin.sym} 960 470 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 960 500 0 1 {name=l60 lab=vdd}
T {matches a3} 1050 460 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 1360 500 0 0 {name=Nb3n model=nmos_lvt nfin=48}
C {devices/lab_pin.sym} 1340 500 0 0 {name=l61 lab=comp_2}
C {devices/lab_pin.sym} 1380 470 0 1 {name=l62 lab=comp_3}
C {devices/lab_pin.sym} 1380 530 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1380 500 0 1 {name=l64 lab=vss}
C {symbols/pfet.sym} 1780 500 0 0 {name=Na4p model=pmos_slvt nfin=192}
C {devices/lab_pin.sym} 1760 500 0 0 {name=l65 lab=true_3}
C {devices/lab_pin.sym} 1800 530 0 1 {name=l66 lab=true_4}
C {devices/lab_pin.sym} 1800 470 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 1800 500 0 1 {name=l68 lab=vdd}
T {nfin=192: taper by 4 toward the spine driver} 1890 460 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 2200 500 0 0 {name=Na4n model=nmos_lvt nfin=192}
C {devices/lab_pin.sym} 2180 500 0 0 {name=l69 lab=true_3}
C {devices/lab_pin.sym} 2220 470 0 1 {name=l70 lab=true_4}
C {devices/lab_pin.sym} 2220 530 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 2220 500 0 1 {name=l72 lab=vss}
C {symbols/pfet.sym} 100 700 0 0 {name=Nb4p model=pmos_slvt nfin=192}
C {devices/lab_pin.sym} 80 700 0 0 {name=l73 lab=comp_3}
C {devices/lab_pin.sym} 120 730 0 1 {name=l74 lab=comp_4}
C {devices/lab_pin.sym} 120 670 0 1 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 120 700 0 1 {name=l76 lab=vdd}
T {matches a4} 210 660 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 520 700 0 0 {name=Nb4n model=nmos_lvt nfin=192}
C {devices/lab_pin.sym} 500 700 0 0 {name=l77 lab=comp_3}
C {devices/lab_pin.sym} 540 670 0 1 {name=l78 lab=comp_4}
C {devices/lab_pin.sym} 540 730 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 540 700 0 1 {name=l80 lab=vss}
C {symbols/pfet.sym} 940 700 0 0 {name=Nckp model=pmos_slvt nfin=1280}
C {devices/lab_pin.sym} 920 700 0 0 {name=l81 lab=true_4}
C {devices/lab_pin.sym} 960 730 0 1 {name=l82 lab=ck}
C {devices/lab_pin.sym} 960 670 0 1 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 960 700 0 1 {name=l84 lab=vdd}
T {pfin=1280, nfin=1280: 1.3 pF of lanes and spine, 30 ps edges at the far lane at ss} 1050 660 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 1360 700 0 0 {name=Nckn model=nmos_lvt nfin=1280}
C {devices/lab_pin.sym} 1340 700 0 0 {name=l85 lab=true_4}
C {devices/lab_pin.sym} 1380 670 0 1 {name=l86 lab=ck}
C {devices/lab_pin.sym} 1380 730 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1380 700 0 1 {name=l88 lab=vss}
C {symbols/pfet.sym} 1780 700 0 0 {name=Nckbp model=pmos_slvt nfin=1280}
C {devices/lab_pin.sym} 1760 700 0 0 {name=l89 lab=comp_4}
C {devices/lab_pin.sym} 1800 730 0 1 {name=l90 lab=ckb}
C {devices/lab_pin.sym} 1800 670 0 1 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 1800 700 0 1 {name=l92 lab=vdd}
T {matches ck} 1890 660 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 2200 700 0 0 {name=Nckbn model=nmos_lvt nfin=1280}
C {devices/lab_pin.sym} 2180 700 0 0 {name=l93 lab=comp_4}
C {devices/lab_pin.sym} 2220 670 0 1 {name=l94 lab=ckb}
C {devices/lab_pin.sym} 2220 730 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 2220 700 0 1 {name=l96 lab=vss}
C {symbols/pfet.sym} 100 900 0 0 {name=Nx3tp model=pmos_slvt nfin=12}
C {devices/lab_pin.sym} 80 900 0 0 {name=l97 lab=true_3}
C {devices/lab_pin.sym} 120 930 0 1 {name=l98 lab=comp_3}
C {devices/lab_pin.sym} 120 870 0 1 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 120 900 0 1 {name=l100 lab=vdd}
T {nfin=12: pulls comp_3 onto the crossing of true_3} 210 860 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 520 900 0 0 {name=Nx3tn model=nmos_lvt nfin=12}
C {devices/lab_pin.sym} 500 900 0 0 {name=l101 lab=true_3}
C {devices/lab_pin.sym} 540 870 0 1 {name=l102 lab=comp_3}
C {devices/lab_pin.sym} 540 930 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 540 900 0 1 {name=l104 lab=vss}
C {symbols/pfet.sym} 940 900 0 0 {name=Nx3cp model=pmos_slvt nfin=12}
C {devices/lab_pin.sym} 920 900 0 0 {name=l105 lab=comp_3}
C {devices/lab_pin.sym} 960 930 0 1 {name=l106 lab=true_3}
C {devices/lab_pin.sym} 960 870 0 1 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 960 900 0 1 {name=l108 lab=vdd}
T {nfin=12: pulls true_3 onto the crossing of comp_3} 1050 860 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 1360 900 0 0 {name=Nx3cn model=nmos_lvt nfin=12}
C {devices/lab_pin.sym} 1340 900 0 0 {name=l109 lab=comp_3}
C {devices/lab_pin.sym} 1380 870 0 1 {name=l110 lab=true_3}
C {devices/lab_pin.sym} 1380 930 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 1380 900 0 1 {name=l112 lab=vss}
C {symbols/pfet.sym} 1780 900 0 0 {name=Nx4tp model=pmos_slvt nfin=48}
C {devices/lab_pin.sym} 1760 900 0 0 {name=l113 lab=true_4}
C {devices/lab_pin.sym} 1800 930 0 1 {name=l114 lab=comp_4}
C {devices/lab_pin.sym} 1800 870 0 1 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 1800 900 0 1 {name=l116 lab=vdd}
T {nfin=48: pulls comp_4 onto the crossing of true_4} 1890 860 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 2200 900 0 0 {name=Nx4tn model=nmos_lvt nfin=48}
C {devices/lab_pin.sym} 2180 900 0 0 {name=l117 lab=true_4}
C {devices/lab_pin.sym} 2220 870 0 1 {name=l118 lab=comp_4}
C {devices/lab_pin.sym} 2220 930 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 2220 900 0 1 {name=l120 lab=vss}
C {symbols/pfet.sym} 100 1100 0 0 {name=Nx4cp model=pmos_slvt nfin=48}
C {devices/lab_pin.sym} 80 1100 0 0 {name=l121 lab=comp_4}
C {devices/lab_pin.sym} 120 1130 0 1 {name=l122 lab=true_4}
C {devices/lab_pin.sym} 120 1070 0 1 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 120 1100 0 1 {name=l124 lab=vdd}
T {nfin=48: pulls true_4 onto the crossing of comp_4} 210 1060 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 520 1100 0 0 {name=Nx4cn model=nmos_lvt nfin=48}
C {devices/lab_pin.sym} 500 1100 0 0 {name=l125 lab=comp_4}
C {devices/lab_pin.sym} 540 1070 0 1 {name=l126 lab=true_4}
C {devices/lab_pin.sym} 540 1130 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 540 1100 0 1 {name=l128 lab=vss}
