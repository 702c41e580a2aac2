v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -100 0 0 {name=p1 lab=clock}
C {devices/ipin.sym} -300 -60 0 0 {name=p2 lab=reset}
C {devices/ipin.sym} -300 -20 0 0 {name=p3 lab=slip}
C {devices/opin.sym} -300 20 0 0 {name=p4 lab=out}
C {devices/opin.sym} -300 60 0 0 {name=p5 lab=outb}
C {devices/iopin.sym} -300 100 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -300 140 0 0 {name=p7 lab=vss}
C {symbols/pfet.sym} 100 100 0 0 {name=Nclkinp model=pmos_lvt nfin=3}
C {devices/lab_pin.sym} 80 100 0 0 {name=l1 lab=clock}
C {devices/lab_pin.sym} 120 130 0 1 {name=l2 lab=local_clockb}
C {devices/lab_pin.sym} 120 70 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 120 100 0 1 {name=l4 lab=vdd}
T {nfin=3: sole load on the input clock, drives 7 fF of gates} 210 60 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 520 100 0 0 {name=Nclkinn model=nmos_lvt nfin=3}
C {devices/lab_pin.sym} 500 100 0 0 {name=l5 lab=clock}
C {devices/lab_pin.sym} 540 70 0 1 {name=l6 lab=local_clockb}
C {devices/lab_pin.sym} 540 130 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 540 100 0 1 {name=l8 lab=vss}
C {symbols/pfet.sym} 940 100 0 0 {name=Nclkbufp model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 920 100 0 0 {name=l9 lab=local_clockb}
C {devices/lab_pin.sym} 960 130 0 1 {name=l10 lab=local_clock}
C {devices/lab_pin.sym} 960 70 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 960 100 0 1 {name=l12 lab=vdd}
T {nfin=4: 12 transmission-gate gates, 8 ps edge at ss} 1050 60 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 1360 100 0 0 {name=Nclkbufn model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 1340 100 0 0 {name=l13 lab=local_clockb}
C {devices/lab_pin.sym} 1380 70 0 1 {name=l14 lab=local_clock}
C {devices/lab_pin.sym} 1380 130 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1380 100 0 1 {name=l16 lab=vss}
C {symbols/nfet.sym} 1780 100 0 0 {name=Nsync_tg1n model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 1760 100 0 0 {name=l17 lab=local_clockb}
C {devices/lab_pin.sym} 1800 70 0 1 {name=l18 lab=sync_master}
C {devices/lab_pin.sym} 1800 130 0 1 {name=l19 lab=slip}
C {devices/lab_pin.sym} 1800 100 0 1 {name=l20 lab=vss}
T {nfin=2: master input, open while clock low} 1890 60 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 2200 100 0 0 {name=Nsync_tg1p model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 2180 100 0 0 {name=l21 lab=local_clock}
C {devices/lab_pin.sym} 2220 130 0 1 {name=l22 lab=sync_master}
C {devices/lab_pin.sym} 2220 70 0 1 {name=l23 lab=slip}
C {devices/lab_pin.sym} 2220 100 0 1 {name=l24 lab=vdd}
C {symbols/pfet.sym} 100 300 0 0 {name=Nsync_g1p model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 80 300 0 0 {name=l25 lab=sync_master}
C {devices/lab_pin.sym} 120 330 0 1 {name=l26 lab=sync_masterb}
C {devices/lab_pin.sym} 120 270 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 120 300 0 1 {name=l28 lab=vdd}
T {nfin=2: master forward} 210 260 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 520 300 0 0 {name=Nsync_g1n model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 500 300 0 0 {name=l29 lab=sync_master}
C {devices/lab_pin.sym} 540 270 0 1 {name=l30 lab=sync_masterb}
C {devices/lab_pin.sym} 540 330 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 540 300 0 1 {name=l32 lab=vss}
C {symbols/pfet.sym} 940 300 0 0 {name=Nsync_g2p model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 920 300 0 0 {name=l33 lab=sync_masterb}
C {devices/lab_pin.sym} 960 330 0 1 {name=l34 lab=sync_master_fb}
C {devices/lab_pin.sym} 960 270 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 960 300 0 1 {name=l36 lab=vdd}
T {nfin=1: master keeper} 1050 260 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 1360 300 0 0 {name=Nsync_g2n model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1340 300 0 0 {name=l37 lab=sync_masterb}
C {devices/lab_pin.sym} 1380 270 0 1 {name=l38 lab=sync_master_fb}
C {devices/lab_pin.sym} 1380 330 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1380 300 0 1 {name=l40 lab=vss}
C {symbols/nfet.sym} 1780 300 0 0 {name=Nsync_tg2n model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1760 300 0 0 {name=l41 lab=local_clock}
C {devices/lab_pin.sym} 1800 270 0 1 {name=l42 lab=sync_master}
C {devices/lab_pin.sym} 1800 330 0 1 {name=l43 lab=sync_master_fb}
C {devices/lab_pin.sym} 1800 300 0 1 {name=l44 lab=vss}
T {nfin=1: keeper gate} 1890 260 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 2200 300 0 0 {name=Nsync_tg2p model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 2180 300 0 0 {name=l45 lab=local_clockb}
C {devices/lab_pin.sym} 2220 330 0 1 {name=l46 lab=sync_master}
C {devices/lab_pin.sym} 2220 270 0 1 {name=l47 lab=sync_master_fb}
C {devices/lab_pin.sym} 2220 300 0 1 {name=l48 lab=vdd}
C {symbols/nfet.sym} 100 500 0 0 {name=Nsync_tg3n model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 80 500 0 0 {name=l49 lab=local_clock}
C {devices/lab_pin.sym} 120 470 0 1 {name=l50 lab=sync_slave}
C {devices/lab_pin.sym} 120 530 0 1 {name=l51 lab=sync_masterb}
C {devices/lab_pin.sym} 120 500 0 1 {name=l52 lab=vss}
T {nfin=2: slave input, open while clock high} 210 460 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 520 500 0 0 {name=Nsync_tg3p model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 500 500 0 0 {name=l53 lab=local_clockb}
C {devices/lab_pin.sym} 540 530 0 1 {name=l54 lab=sync_slave}
C {devices/lab_pin.sym} 540 470 0 1 {name=l55 lab=sync_masterb}
C {devices/lab_pin.sym} 540 500 0 1 {name=l56 lab=vdd}
C {symbols/pfet.sym} 940 500 0 0 {name=Nsync_g3p model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 920 500 0 0 {name=l57 lab=sync_slave}
C {devices/lab_pin.sym} 960 530 0 1 {name=l58 lab=sync_q}
C {devices/lab_pin.sym} 960 470 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 960 500 0 1 {name=l60 lab=vdd}
T {nfin=2: slave forward, drives feedback and output stage} 1050 460 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 1360 500 0 0 {name=Nsync_g3n model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 1340 500 0 0 {name=l61 lab=sync_slave}
C {devices/lab_pin.sym} 1380 470 0 1 {name=l62 lab=sync_q}
C {devices/lab_pin.sym} 1380 530 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1380 500 0 1 {name=l64 lab=vss}
C {symbols/pfet.sym} 1780 500 0 0 {name=Nsync_g4p model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 1760 500 0 0 {name=l65 lab=sync_q}
C {devices/lab_pin.sym} 1800 530 0 1 {name=l66 lab=sync_slave_fb}
C {devices/lab_pin.sym} 1800 470 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 1800 500 0 1 {name=l68 lab=vdd}
T {nfin=1: keeper} 1890 460 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 2200 500 0 0 {name=Nsync_g4n model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 2180 500 0 0 {name=l69 lab=sync_q}
C {devices/lab_pin.sym} 2220 470 0 1 {name=l70 lab=sync_slave_fb}
C {devices/lab_pin.sym} 2220 530 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 2220 500 0 1 {name=l72 lab=vss}
C {symbols/nfet.sym} 100 700 0 0 {name=Nsync_tg4n model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 80 700 0 0 {name=l73 lab=local_clockb}
C {devices/lab_pin.sym} 120 670 0 1 {name=l74 lab=sync_slave}
C {devices/lab_pin.sym} 120 730 0 1 {name=l75 lab=sync_slave_fb}
C {devices/lab_pin.sym} 120 700 0 1 {name=l76 lab=vss}
T {nfin=1: keeper gate} 210 660 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 520 700 0 0 {name=Nsync_tg4p model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 500 700 0 0 {name=l77 lab=local_clock}
C {devices/lab_pin.sym} 540 730 0 1 {name=l78 lab=sync_slave}
C {devices/lab_pin.sym} 540 670 0 1 {name=l79 lab=sync_slave_fb}
C {devices/lab_pin.sym} 540 700 0 1 {name=l80 lab=vdd}
C {symbols/nfet.sym} 940 700 0 0 {name=Ndelay_tg1n model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 920 700 0 0 {name=l81 lab=local_clockb}
C {devices/lab_pin.sym} 960 670 0 1 {name=l82 lab=delay_master}
C {devices/lab_pin.sym} 960 730 0 1 {name=l83 lab=sync_q}
C {devices/lab_pin.sym} 960 700 0 1 {name=l84 lab=vss}
T {nfin=2: master input, open while clock low} 1050 660 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 1360 700 0 0 {name=Ndelay_tg1p model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 1340 700 0 0 {name=l85 lab=local_clock}
C {devices/lab_pin.sym} 1380 730 0 1 {name=l86 lab=delay_master}
C {devices/lab_pin.sym} 1380 670 0 1 {name=l87 lab=sync_q}
C {devices/lab_pin.sym} 1380 700 0 1 {name=l88 lab=vdd}
C {symbols/pfet.sym} 1780 700 0 0 {name=Ndelay_g1p model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 1760 700 0 0 {name=l89 lab=delay_master}
C {devices/lab_pin.sym} 1800 730 0 1 {name=l90 lab=delay_masterb}
C {devices/lab_pin.sym} 1800 670 0 1 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 1800 700 0 1 {name=l92 lab=vdd}
T {nfin=2: master forward} 1890 660 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 2200 700 0 0 {name=Ndelay_g1n model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 2180 700 0 0 {name=l93 lab=delay_master}
C {devices/lab_pin.sym} 2220 670 0 1 {name=l94 lab=delay_masterb}
C {devices/lab_pin.sym} 2220 730 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 2220 700 0 1 {name=l96 lab=vss}
C {symbols/pfet.sym} 100 900 0 0 {name=Ndelay_g2p model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 80 900 0 0 {name=l97 lab=delay_masterb}
C {devices/lab_pin.sym} 120 930 0 1 {name=l98 lab=delay_master_fb}
C {devices/lab_pin.sym} 120 870 0 1 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 120 900 0 1 {name=l100 lab=vdd}
T {nfin=1: master keeper} 210 860 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 520 900 0 0 {name=Ndelay_g2n model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 500 900 0 0 {name=l101 lab=delay_masterb}
C {devices/lab_pin.sym} 540 870 0 1 {name=l102 lab=delay_master_fb}
C {devices/lab_pin.sym} 540 930 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 540 900 0 1 {name=l104 lab=vss}
C {symbols/nfet.sym} 940 900 0 0 {name=Ndelay_tg2n model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 920 900 0 0 {name=l105 lab=local_clock}
C {devices/lab_pin.sym} 960 870 0 1 {name=l106 lab=delay_master}
C {devices/lab_pin.sym} 960 930 0 1 {name=l107 lab=delay_master_fb}
C {devices/lab_pin.sym} 960 900 0 1 {name=l108 lab=vss}
T {nfin=1: keeper gate} 1050 860 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 1360 900 0 0 {name=Ndelay_tg2p model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 1340 900 0 0 {name=l109 lab=local_clockb}
C {devices/lab_pin.sym} 1380 930 0 1 {name=l110 lab=delay_master}
C {devices/lab_pin.sym} 1380 870 0 1 {name=l111 lab=delay_master_fb}
C {devices/lab_pin.sym} 1380 900 0 1 {name=l112 lab=vdd}
C {symbols/nfet.sym} 1780 900 0 0 {name=Ndelay_tg3n model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 1760 900 0 0 {name=l113 lab=local_clock}
C {devices/lab_pin.sym} 1800 870 0 1 {name=l114 lab=delay_slave}
C {devices/lab_pin.sym} 1800 930 0 1 {name=l115 lab=delay_masterb}
C {devices/lab_pin.sym} 1800 900 0 1 {name=l116 lab=vss}
T {nfin=2: slave input, open while clock high} 1890 860 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 2200 900 0 0 {name=Ndelay_tg3p model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 2180 900 0 0 {name=l117 lab=local_clockb}
C {devices/lab_pin.sym} 2220 930 0 1 {name=l118 lab=delay_slave}
C {devices/lab_pin.sym} 2220 870 0 1 {name=l119 lab=delay_masterb}
C {devices/lab_pin.sym} 2220 900 0 1 {name=l120 lab=vdd}
C {symbols/pfet.sym} 100 1100 0 0 {name=Ndelay_g3p model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 80 1100 0 0 {name=l121 lab=delay_slave}
C {devices/lab_pin.sym} 120 1130 0 1 {name=l122 lab=delay_q}
C {devices/lab_pin.sym} 120 1070 0 1 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 120 1100 0 1 {name=l124 lab=vdd}
T {nfin=2: slave forward, drives feedback and output stage} 210 1060 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 520 1100 0 0 {name=Ndelay_g3n model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 500 1100 0 0 {name=l125 lab=delay_slave}
C {devices/lab_pin.sym} 540 1070 0 1 {name=l126 lab=delay_q}
C {devices/lab_pin.sym} 540 1130 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 540 1100 0 1 {name=l128 lab=vss}
C {symbols/pfet.sym} 940 1100 0 0 {name=Ndelay_g4p model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 920 1100 0 0 {name=l129 lab=delay_q}
C {devices/lab_pin.sym} 960 1130 0 1 {name=l130 lab=delay_slave_fb}
C {devices/lab_pin.sym} 960 1070 0 1 {name=l131 lab=vdd}
C {devices/lab_pin.sym} 960 1100 0 1 {name=l132 lab=vdd}
T {nfin=1: keeper} 1050 1060 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 1360 1100 0 0 {name=Ndelay_g4n model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1340 1100 0 0 {name=l133 lab=delay_q}
C {devices/lab_pin.sym} 1380 1070 0 1 {name=l134 lab=delay_slave_fb}
C {devices/lab_pin.sym} 1380 1130 0 1 {name=l135 lab=vss}
C {devices/lab_pin.sym} 1380 1100 0 1 {name=l136 lab=vss}
C {symbols/nfet.sym} 1780 1100 0 0 {name=Ndelay_tg4n model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1760 1100 0 0 {name=l137 lab=local_clockb}
C {devices/lab_pin.sym} 1800 1070 0 1 {name=l138 lab=delay_slave}
C {devices/lab_pin.sym} 1800 1130 0 1 {name=l139 lab=delay_slave_fb}
C {devices/lab_pin.sym} 1800 1100 0 1 {name=l140 lab=vss}
T {nfin=1: keeper gate} 1890 1060 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 2200 1100 0 0 {name=Ndelay_tg4p model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 2180 1100 0 0 {name=l141 lab=local_clock}
C {devices/lab_pin.sym} 2220 1130 0 1 {name=l142 lab=delay_slave}
C {devices/lab_pin.sym} 2220 1070 0 1 {name=l143 lab=delay_slave_fb}
C {devices/lab_pin.sym} 2220 1100 0 1 {name=l144 lab=vdd}
C {symbols/pfet.sym} 100 1300 0 0 {name=Nholdgatepa model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 80 1300 0 0 {name=l145 lab=sync_q}
C {devices/lab_pin.sym} 120 1330 0 1 {name=l146 lab=holdb}
C {devices/lab_pin.sym} 120 1270 0 1 {name=l147 lab=vdd}
C {devices/lab_pin.sym} 120 1300 0 1 {name=l148 lab=vdd}
T {nfin=1: hold pulse, one input period long} 210 1260 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 520 1300 0 0 {name=Nholdgatepb model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 500 1300 0 0 {name=l149 lab=delay_slave}
C {devices/lab_pin.sym} 540 1330 0 1 {name=l150 lab=holdb}
C {devices/lab_pin.sym} 540 1270 0 1 {name=l151 lab=vdd}
C {devices/lab_pin.sym} 540 1300 0 1 {name=l152 lab=vdd}
C {symbols/nfet.sym} 940 1300 0 0 {name=Nholdgatena model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 920 1300 0 0 {name=l153 lab=sync_q}
C {devices/lab_pin.sym} 960 1270 0 1 {name=l154 lab=holdb}
C {devices/lab_pin.sym} 960 1330 0 1 {name=l155 lab=holdgate_mid}
C {devices/lab_pin.sym} 960 1300 0 1 {name=l156 lab=vss}
C {symbols/nfet.sym} 1360 1300 0 0 {name=Nholdgatenb model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1340 1300 0 0 {name=l157 lab=delay_slave}
C {devices/lab_pin.sym} 1380 1270 0 1 {name=l158 lab=holdgate_mid}
C {devices/lab_pin.sym} 1380 1330 0 1 {name=l159 lab=vss}
C {devices/lab_pin.sym} 1380 1300 0 1 {name=l160 lab=vss}
C {symbols/pfet.sym} 1780 1300 0 0 {name=Nholdinvp model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 1760 1300 0 0 {name=l161 lab=holdb}
C {devices/lab_pin.sym} 1800 1330 0 1 {name=l162 lab=hold}
C {devices/lab_pin.sym} 1800 1270 0 1 {name=l163 lab=vdd}
C {devices/lab_pin.sym} 1800 1300 0 1 {name=l164 lab=vdd}
T {nfin=1: drives two mux gates} 1890 1260 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 2200 1300 0 0 {name=Nholdinvn model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 2180 1300 0 0 {name=l165 lab=holdb}
C {devices/lab_pin.sym} 2220 1270 0 1 {name=l166 lab=hold}
C {devices/lab_pin.sym} 2220 1330 0 1 {name=l167 lab=vss}
C {devices/lab_pin.sym} 2220 1300 0 1 {name=l168 lab=vss}
C {symbols/nfet.sym} 100 1500 0 0 {name=Nrunn model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 80 1500 0 0 {name=l169 lab=holdb}
C {devices/lab_pin.sym} 120 1470 0 1 {name=l170 lab=toggle_d}
C {devices/lab_pin.sym} 120 1530 0 1 {name=l171 lab=toggle_slave_fb}
C {devices/lab_pin.sym} 120 1500 0 1 {name=l172 lab=vss}
T {nfin=2: toggle path from the slave's driven copy, so the master never loads the slave node} 210 1460 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 520 1500 0 0 {name=Nrunp model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 500 1500 0 0 {name=l173 lab=hold}
C {devices/lab_pin.sym} 540 1530 0 1 {name=l174 lab=toggle_d}
C {devices/lab_pin.sym} 540 1470 0 1 {name=l175 lab=toggle_slave_fb}
C {devices/lab_pin.sym} 540 1500 0 1 {name=l176 lab=vdd}
C {symbols/nfet.sym} 940 1500 0 0 {name=Nholdn model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 920 1500 0 0 {name=l177 lab=hold}
C {devices/lab_pin.sym} 960 1470 0 1 {name=l178 lab=toggle_d}
C {devices/lab_pin.sym} 960 1530 0 1 {name=l179 lab=toggle_q}
C {devices/lab_pin.sym} 960 1500 0 1 {name=l180 lab=vss}
T {nfin=1: hold path, used once per slip} 1050 1460 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 1360 1500 0 0 {name=Nholdp model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 1340 1500 0 0 {name=l181 lab=holdb}
C {devices/lab_pin.sym} 1380 1530 0 1 {name=l182 lab=toggle_d}
C {devices/lab_pin.sym} 1380 1470 0 1 {name=l183 lab=toggle_q}
C {devices/lab_pin.sym} 1380 1500 0 1 {name=l184 lab=vdd}
C {symbols/nfet.sym} 1780 1500 0 0 {name=Ntoggle_tg1n model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 1760 1500 0 0 {name=l185 lab=local_clockb}
C {devices/lab_pin.sym} 1800 1470 0 1 {name=l186 lab=toggle_master}
C {devices/lab_pin.sym} 1800 1530 0 1 {name=l187 lab=toggle_d}
C {devices/lab_pin.sym} 1800 1500 0 1 {name=l188 lab=vss}
T {nfin=2: master input, open while clock low} 1890 1460 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 2200 1500 0 0 {name=Ntoggle_tg1p model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 2180 1500 0 0 {name=l189 lab=local_clock}
C {devices/lab_pin.sym} 2220 1530 0 1 {name=l190 lab=toggle_master}
C {devices/lab_pin.sym} 2220 1470 0 1 {name=l191 lab=toggle_d}
C {devices/lab_pin.sym} 2220 1500 0 1 {name=l192 lab=vdd}
C {symbols/pfet.sym} 100 1700 0 0 {name=Ntoggle_g1pa model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 80 1700 0 0 {name=l193 lab=toggle_master}
C {devices/lab_pin.sym} 120 1730 0 1 {name=l194 lab=toggle_g1_mid}
C {devices/lab_pin.sym} 120 1670 0 1 {name=l195 lab=vdd}
C {devices/lab_pin.sym} 120 1700 0 1 {name=l196 lab=vdd}
T {pfin=4: 2-stack pull-up drives the slave and outb} 210 1660 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 520 1700 0 0 {name=Ntoggle_g1pb model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 500 1700 0 0 {name=l197 lab=reset}
C {devices/lab_pin.sym} 540 1730 0 1 {name=l198 lab=toggle_masterb}
C {devices/lab_pin.sym} 540 1670 0 1 {name=l199 lab=toggle_g1_mid}
C {devices/lab_pin.sym} 540 1700 0 1 {name=l200 lab=vdd}
C {symbols/nfet.sym} 940 1700 0 0 {name=Ntoggle_g1na model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 920 1700 0 0 {name=l201 lab=toggle_master}
C {devices/lab_pin.sym} 960 1670 0 1 {name=l202 lab=toggle_masterb}
C {devices/lab_pin.sym} 960 1730 0 1 {name=l203 lab=vss}
C {devices/lab_pin.sym} 960 1700 0 1 {name=l204 lab=vss}
C {symbols/nfet.sym} 1360 1700 0 0 {name=Ntoggle_g1nb model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 1340 1700 0 0 {name=l205 lab=reset}
C {devices/lab_pin.sym} 1380 1670 0 1 {name=l206 lab=toggle_masterb}
C {devices/lab_pin.sym} 1380 1730 0 1 {name=l207 lab=vss}
C {devices/lab_pin.sym} 1380 1700 0 1 {name=l208 lab=vss}
C {symbols/pfet.sym} 1780 1700 0 0 {name=Ntoggle_g2p model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 1760 1700 0 0 {name=l209 lab=toggle_masterb}
C {devices/lab_pin.sym} 1800 1730 0 1 {name=l210 lab=toggle_master_fb}
C {devices/lab_pin.sym} 1800 1670 0 1 {name=l211 lab=vdd}
C {devices/lab_pin.sym} 1800 1700 0 1 {name=l212 lab=vdd}
T {nfin=2: master keeper, also feeds the slave copy} 1890 1660 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 2200 1700 0 0 {name=Ntoggle_g2n model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 2180 1700 0 0 {name=l213 lab=toggle_masterb}
C {devices/lab_pin.sym} 2220 1670 0 1 {name=l214 lab=toggle_master_fb}
C {devices/lab_pin.sym} 2220 1730 0 1 {name=l215 lab=vss}
C {devices/lab_pin.sym} 2220 1700 0 1 {name=l216 lab=vss}
C {symbols/nfet.sym} 100 1900 0 0 {name=Ntoggle_tg2n model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 80 1900 0 0 {name=l217 lab=local_clock}
C {devices/lab_pin.sym} 120 1870 0 1 {name=l218 lab=toggle_master}
C {devices/lab_pin.sym} 120 1930 0 1 {name=l219 lab=toggle_master_fb}
C {devices/lab_pin.sym} 120 1900 0 1 {name=l220 lab=vss}
T {nfin=1: keeper gate} 210 1860 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 520 1900 0 0 {name=Ntoggle_tg2p model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 500 1900 0 0 {name=l221 lab=local_clockb}
C {devices/lab_pin.sym} 540 1930 0 1 {name=l222 lab=toggle_master}
C {devices/lab_pin.sym} 540 1870 0 1 {name=l223 lab=toggle_master_fb}
C {devices/lab_pin.sym} 540 1900 0 1 {name=l224 lab=vdd}
C {symbols/nfet.sym} 940 1900 0 0 {name=Ntoggle_tg3n model=nmos_lvt nfin=3}
C {devices/lab_pin.sym} 920 1900 0 0 {name=l225 lab=local_clock}
C {devices/lab_pin.sym} 960 1870 0 1 {name=l226 lab=toggle_slave}
C {devices/lab_pin.sym} 960 1930 0 1 {name=l227 lab=toggle_masterb}
C {devices/lab_pin.sym} 960 1900 0 1 {name=l228 lab=vss}
T {nfin=3: slave input, open while clock high} 1050 1860 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 1360 1900 0 0 {name=Ntoggle_tg3p model=pmos_lvt nfin=3}
C {devices/lab_pin.sym} 1340 1900 0 0 {name=l229 lab=local_clockb}
C {devices/lab_pin.sym} 1380 1930 0 1 {name=l230 lab=toggle_slave}
C {devices/lab_pin.sym} 1380 1870 0 1 {name=l231 lab=toggle_masterb}
C {devices/lab_pin.sym} 1380 1900 0 1 {name=l232 lab=vdd}
C {symbols/pfet.sym} 1780 1900 0 0 {name=Ntoggle_g3p model=pmos_lvt nfin=3}
C {devices/lab_pin.sym} 1760 1900 0 0 {name=l233 lab=toggle_slave}
C {devices/lab_pin.sym} 1800 1930 0 1 {name=l234 lab=toggle_q}
C {devices/lab_pin.sym} 1800 1870 0 1 {name=l235 lab=vdd}
C {devices/lab_pin.sym} 1800 1900 0 1 {name=l236 lab=vdd}
T {nfin=3: slave forward, drives feedback and output stage} 1890 1860 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 2200 1900 0 0 {name=Ntoggle_g3n model=nmos_lvt nfin=3}
C {devices/lab_pin.sym} 2180 1900 0 0 {name=l237 lab=toggle_slave}
C {devices/lab_pin.sym} 2220 1870 0 1 {name=l238 lab=toggle_q}
C {devices/lab_pin.sym} 2220 1930 0 1 {name=l239 lab=vss}
C {devices/lab_pin.sym} 2220 1900 0 1 {name=l240 lab=vss}
C {symbols/pfet.sym} 100 2100 0 0 {name=Ntoggle_g4pa model=pmos_lvt nfin=3}
C {devices/lab_pin.sym} 80 2100 0 0 {name=l241 lab=toggle_q}
C {devices/lab_pin.sym} 120 2130 0 1 {name=l242 lab=toggle_g4_mid}
C {devices/lab_pin.sym} 120 2070 0 1 {name=l243 lab=vdd}
C {devices/lab_pin.sym} 120 2100 0 1 {name=l244 lab=vdd}
T {pfin=3, nfin=2: slave keeper with reset, also drives the master input through the toggle path} 210 2060 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 520 2100 0 0 {name=Ntoggle_g4pb model=pmos_lvt nfin=3}
C {devices/lab_pin.sym} 500 2100 0 0 {name=l245 lab=reset}
C {devices/lab_pin.sym} 540 2130 0 1 {name=l246 lab=toggle_slave_fb}
C {devices/lab_pin.sym} 540 2070 0 1 {name=l247 lab=toggle_g4_mid}
C {devices/lab_pin.sym} 540 2100 0 1 {name=l248 lab=vdd}
C {symbols/nfet.sym} 940 2100 0 0 {name=Ntoggle_g4na model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 920 2100 0 0 {name=l249 lab=toggle_q}
C {devices/lab_pin.sym} 960 2070 0 1 {name=l250 lab=toggle_slave_fb}
C {devices/lab_pin.sym} 960 2130 0 1 {name=l251 lab=vss}
C {devices/lab_pin.sym} 960 2100 0 1 {name=l252 lab=vss}
C {symbols/nfet.sym} 1360 2100 0 0 {name=Ntoggle_g4nb model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 1340 2100 0 0 {name=l253 lab=reset}
C {devices/lab_pin.sym} 1380 2070 0 1 {name=l254 lab=toggle_slave_fb}
C {devices/lab_pin.sym} 1380 2130 0 1 {name=l255 lab=vss}
C {devices/lab_pin.sym} 1380 2100 0 1 {name=l256 lab=vss}
C {symbols/nfet.sym} 1780 2100 0 0 {name=Ntoggle_tg4n model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1760 2100 0 0 {name=l257 lab=local_clockb}
C {devices/lab_pin.sym} 1800 2070 0 1 {name=l258 lab=toggle_slave}
C {devices/lab_pin.sym} 1800 2130 0 1 {name=l259 lab=toggle_slave_fb}
C {devices/lab_pin.sym} 1800 2100 0 1 {name=l260 lab=vss}
T {nfin=1: keeper gate} 1890 2060 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 2200 2100 0 0 {name=Ntoggle_tg4p model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 2180 2100 0 0 {name=l261 lab=local_clock}
C {devices/lab_pin.sym} 2220 2130 0 1 {name=l262 lab=toggle_slave}
C {devices/lab_pin.sym} 2220 2070 0 1 {name=l263 lab=toggle_slave_fb}
C {devices/lab_pin.sym} 2220 2100 0 1 {name=l264 lab=vdd}
C {symbols/nfet.sym} 100 2300 0 0 {name=Ntoggle_tg5n model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 80 2300 0 0 {name=l265 lab=local_clock}
C {devices/lab_pin.sym} 120 2270 0 1 {name=l266 lab=toggle_slave_copy}
C {devices/lab_pin.sym} 120 2330 0 1 {name=l267 lab=toggle_master_fb}
C {devices/lab_pin.sym} 120 2300 0 1 {name=l268 lab=vss}
T {nfin=2: slave copy, switches with the slave} 210 2260 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 520 2300 0 0 {name=Ntoggle_tg5p model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 500 2300 0 0 {name=l269 lab=local_clockb}
C {devices/lab_pin.sym} 540 2330 0 1 {name=l270 lab=toggle_slave_copy}
C {devices/lab_pin.sym} 540 2270 0 1 {name=l271 lab=toggle_master_fb}
C {devices/lab_pin.sym} 540 2300 0 1 {name=l272 lab=vdd}
C {symbols/nfet.sym} 940 2300 0 0 {name=Ntoggle_tg6n model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 920 2300 0 0 {name=l273 lab=local_clockb}
C {devices/lab_pin.sym} 960 2270 0 1 {name=l274 lab=toggle_slave_copy}
C {devices/lab_pin.sym} 960 2330 0 1 {name=l275 lab=toggle_q}
C {devices/lab_pin.sym} 960 2300 0 1 {name=l276 lab=vss}
T {nfin=1: holds the slave copy} 1050 2260 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 1360 2300 0 0 {name=Ntoggle_tg6p model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 1340 2300 0 0 {name=l277 lab=local_clock}
C {devices/lab_pin.sym} 1380 2330 0 1 {name=l278 lab=toggle_slave_copy}
C {devices/lab_pin.sym} 1380 2270 0 1 {name=l279 lab=toggle_q}
C {devices/lab_pin.sym} 1380 2300 0 1 {name=l280 lab=vdd}
C {symbols/pfet.sym} 1780 2300 0 0 {name=Noutpp model=pmos_lvt nfin=5}
C {devices/lab_pin.sym} 1760 2300 0 0 {name=l281 lab=toggle_slave_copy}
C {devices/lab_pin.sym} 1800 2330 0 1 {name=l282 lab=out}
C {devices/lab_pin.sym} 1800 2270 0 1 {name=l283 lab=vdd}
C {devices/lab_pin.sym} 1800 2300 0 1 {name=l284 lab=vdd}
T {pfin=5, nfin=4: next divider and 10 fF of latch clocks, equal edges at ss} 1890 2260 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 2200 2300 0 0 {name=Noutpn model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 2180 2300 0 0 {name=l285 lab=toggle_slave_copy}
C {devices/lab_pin.sym} 2220 2270 0 1 {name=l286 lab=out}
C {devices/lab_pin.sym} 2220 2330 0 1 {name=l287 lab=vss}
C {devices/lab_pin.sym} 2220 2300 0 1 {name=l288 lab=vss}
C {symbols/pfet.sym} 100 2500 0 0 {name=Noutnp model=pmos_lvt nfin=5}
C {devices/lab_pin.sym} 80 2500 0 0 {name=l289 lab=toggle_slave}
C {devices/lab_pin.sym} 120 2530 0 1 {name=l290 lab=outb}
C {devices/lab_pin.sym} 120 2470 0 1 {name=l291 lab=vdd}
C {devices/lab_pin.sym} 120 2500 0 1 {name=l292 lab=vdd}
T {pfin=5, nfin=4: matches out} 210 2460 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 520 2500 0 0 {name=Noutnn model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 500 2500 0 0 {name=l293 lab=toggle_slave}
C {devices/lab_pin.sym} 540 2470 0 1 {name=l294 lab=outb}
C {devices/lab_pin.sym} 540 2530 0 1 {name=l295 lab=vss}
C {devices/lab_pin.sym} 540 2500 0 1 {name=l296 lab=vss}
