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
C {symbols/pfet.sym} 100 100 0 0 {name=Nclock_in_p model=pmos_lvt nfin=3}
C {devices/lab_pin.sym} 80 100 0 0 {name=l1 lab=clock}
C {devices/lab_pin.sym} 120 70 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 120 130 0 1 {name=l3 lab=local_clockb}
C {devices/lab_pin.sym} 120 100 0 1 {name=l4 lab=vdd}
T {nfin=3: the only load on the input clock, 6 fins as before} 210 60 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 520 100 0 0 {name=Nclock_in_n model=nmos_lvt nfin=3}
C {devices/lab_pin.sym} 500 100 0 0 {name=l5 lab=clock}
C {devices/lab_pin.sym} 540 70 0 1 {name=l6 lab=local_clockb}
C {devices/lab_pin.sym} 540 130 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 540 100 0 1 {name=l8 lab=vss}
T {nfin=3: pairs with Nclock_in_p} 630 60 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 940 100 0 0 {name=Nclock_buffer_p model=pmos_lvt nfin=3}
C {devices/lab_pin.sym} 920 100 0 0 {name=l9 lab=local_clockb}
C {devices/lab_pin.sym} 960 70 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 960 130 0 1 {name=l11 lab=local_clock}
C {devices/lab_pin.sym} 960 100 0 1 {name=l12 lab=vdd}
T {nfin=3: drives 10 fins of transmission-gate gates} 1050 60 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 1360 100 0 0 {name=Nclock_buffer_n model=nmos_lvt nfin=3}
C {devices/lab_pin.sym} 1340 100 0 0 {name=l13 lab=local_clockb}
C {devices/lab_pin.sym} 1380 70 0 1 {name=l14 lab=local_clock}
C {devices/lab_pin.sym} 1380 130 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1380 100 0 1 {name=l16 lab=vss}
T {nfin=3: pairs with Nclock_buffer_p} 1470 60 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 1780 100 0 0 {name=Nreset_in_p model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 1760 100 0 0 {name=l17 lab=reset}
C {devices/lab_pin.sym} 1800 70 0 1 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 1800 130 0 1 {name=l19 lab=resetb}
C {devices/lab_pin.sym} 1800 100 0 1 {name=l20 lab=vdd}
T {nfin=1: drives two gates, reset is slow} 1890 60 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 2200 100 0 0 {name=Nreset_in_n model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 2180 100 0 0 {name=l21 lab=reset}
C {devices/lab_pin.sym} 2220 70 0 1 {name=l22 lab=resetb}
C {devices/lab_pin.sym} 2220 130 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 2220 100 0 1 {name=l24 lab=vss}
T {nfin=1: pairs with Nreset_in_p} 2310 60 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 100 300 0 0 {name=Nsync_tg1n model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 80 300 0 0 {name=l25 lab=local_clockb}
C {devices/lab_pin.sym} 120 270 0 1 {name=l26 lab=sync_master}
C {devices/lab_pin.sym} 120 330 0 1 {name=l27 lab=slip}
C {devices/lab_pin.sym} 120 300 0 1 {name=l28 lab=vss}
T {nfin=1: synchroniser master, open while clock low} 210 260 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 520 300 0 0 {name=Nsync_tg1p model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 500 300 0 0 {name=l29 lab=local_clock}
C {devices/lab_pin.sym} 540 270 0 1 {name=l30 lab=slip}
C {devices/lab_pin.sym} 540 330 0 1 {name=l31 lab=sync_master}
C {devices/lab_pin.sym} 540 300 0 1 {name=l32 lab=vdd}
T {nfin=1: pairs with Nsync_tg1n} 630 260 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 940 300 0 0 {name=Nsync_g1p model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 920 300 0 0 {name=l33 lab=sync_master}
C {devices/lab_pin.sym} 960 270 0 1 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 960 330 0 1 {name=l35 lab=sync_masterb}
C {devices/lab_pin.sym} 960 300 0 1 {name=l36 lab=vdd}
T {nfin=1: one gate of load, half a cycle to settle} 1050 260 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 1360 300 0 0 {name=Nsync_g1n model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1340 300 0 0 {name=l37 lab=sync_master}
C {devices/lab_pin.sym} 1380 270 0 1 {name=l38 lab=sync_masterb}
C {devices/lab_pin.sym} 1380 330 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1380 300 0 1 {name=l40 lab=vss}
T {nfin=1: pairs with Nsync_g1p} 1470 260 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 1780 300 0 0 {name=Nsync_tg2n model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1760 300 0 0 {name=l41 lab=local_clock}
C {devices/lab_pin.sym} 1800 270 0 1 {name=l42 lab=sync_slave}
C {devices/lab_pin.sym} 1800 330 0 1 {name=l43 lab=sync_masterb}
C {devices/lab_pin.sym} 1800 300 0 1 {name=l44 lab=vss}
T {nfin=1: synchroniser slave, open while clock high} 1890 260 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 2200 300 0 0 {name=Nsync_tg2p model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 2180 300 0 0 {name=l45 lab=local_clockb}
C {devices/lab_pin.sym} 2220 270 0 1 {name=l46 lab=sync_masterb}
C {devices/lab_pin.sym} 2220 330 0 1 {name=l47 lab=sync_slave}
C {devices/lab_pin.sym} 2220 300 0 1 {name=l48 lab=vdd}
T {nfin=1: pairs with Nsync_tg2n} 2310 260 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 100 500 0 0 {name=Nsync_g2p model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 80 500 0 0 {name=l49 lab=sync_slave}
C {devices/lab_pin.sym} 120 470 0 1 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 120 530 0 1 {name=l51 lab=sync_q}
C {devices/lab_pin.sym} 120 500 0 1 {name=l52 lab=vdd}
T {nfin=1: delay master and two hold gates, a cycle to settle} 210 460 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 520 500 0 0 {name=Nsync_g2n model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 500 500 0 0 {name=l53 lab=sync_slave}
C {devices/lab_pin.sym} 540 470 0 1 {name=l54 lab=sync_q}
C {devices/lab_pin.sym} 540 530 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 540 500 0 1 {name=l56 lab=vss}
T {nfin=1: pairs with Nsync_g2p} 630 460 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 940 500 0 0 {name=Ndelay_tg1n model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 920 500 0 0 {name=l57 lab=local_clockb}
C {devices/lab_pin.sym} 960 470 0 1 {name=l58 lab=delay_master}
C {devices/lab_pin.sym} 960 530 0 1 {name=l59 lab=sync_q}
C {devices/lab_pin.sym} 960 500 0 1 {name=l60 lab=vss}
T {nfin=1: delay master, open while clock low} 1050 460 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 1360 500 0 0 {name=Ndelay_tg1p model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 1340 500 0 0 {name=l61 lab=local_clock}
C {devices/lab_pin.sym} 1380 470 0 1 {name=l62 lab=sync_q}
C {devices/lab_pin.sym} 1380 530 0 1 {name=l63 lab=delay_master}
C {devices/lab_pin.sym} 1380 500 0 1 {name=l64 lab=vdd}
T {nfin=1: pairs with Ndelay_tg1n} 1470 460 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 1780 500 0 0 {name=Ndelay_g1p model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 1760 500 0 0 {name=l65 lab=delay_master}
C {devices/lab_pin.sym} 1800 470 0 1 {name=l66 lab=vdd}
C {devices/lab_pin.sym} 1800 530 0 1 {name=l67 lab=delay_masterb}
C {devices/lab_pin.sym} 1800 500 0 1 {name=l68 lab=vdd}
T {nfin=1: one gate of load} 1890 460 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 2200 500 0 0 {name=Ndelay_g1n model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 2180 500 0 0 {name=l69 lab=delay_master}
C {devices/lab_pin.sym} 2220 470 0 1 {name=l70 lab=delay_masterb}
C {devices/lab_pin.sym} 2220 530 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 2220 500 0 1 {name=l72 lab=vss}
T {nfin=1: pairs with Ndelay_g1p} 2310 460 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 100 700 0 0 {name=Ndelay_tg2n model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 80 700 0 0 {name=l73 lab=local_clock}
C {devices/lab_pin.sym} 120 670 0 1 {name=l74 lab=delay_slave}
C {devices/lab_pin.sym} 120 730 0 1 {name=l75 lab=delay_masterb}
C {devices/lab_pin.sym} 120 700 0 1 {name=l76 lab=vss}
T {nfin=1: delay slave, open while clock high} 210 660 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 520 700 0 0 {name=Ndelay_tg2p model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 500 700 0 0 {name=l77 lab=local_clockb}
C {devices/lab_pin.sym} 540 670 0 1 {name=l78 lab=delay_masterb}
C {devices/lab_pin.sym} 540 730 0 1 {name=l79 lab=delay_slave}
C {devices/lab_pin.sym} 540 700 0 1 {name=l80 lab=vdd}
T {nfin=1: pairs with Ndelay_tg2n} 630 660 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 940 700 0 0 {name=Ndelay_g2p model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 920 700 0 0 {name=l81 lab=delay_slave}
C {devices/lab_pin.sym} 960 670 0 1 {name=l82 lab=vdd}
C {devices/lab_pin.sym} 960 730 0 1 {name=l83 lab=delay_q}
C {devices/lab_pin.sym} 960 700 0 1 {name=l84 lab=vdd}
T {nfin=1: one hold gate} 1050 660 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 1360 700 0 0 {name=Ndelay_g2n model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1340 700 0 0 {name=l85 lab=delay_slave}
C {devices/lab_pin.sym} 1380 670 0 1 {name=l86 lab=delay_q}
C {devices/lab_pin.sym} 1380 730 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1380 700 0 1 {name=l88 lab=vss}
T {nfin=1: pairs with Ndelay_g2p} 1470 660 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 1780 700 0 0 {name=Ntoggle_tg1n model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 1760 700 0 0 {name=l89 lab=local_clockb}
C {devices/lab_pin.sym} 1800 670 0 1 {name=l90 lab=toggle_run_n}
C {devices/lab_pin.sym} 1800 730 0 1 {name=l91 lab=out}
C {devices/lab_pin.sym} 1800 700 0 1 {name=l92 lab=vss}
T {nfin=2: master input from out, open while clock low} 1890 660 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 2200 700 0 0 {name=Ntoggle_tg1p model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 2180 700 0 0 {name=l93 lab=local_clock}
C {devices/lab_pin.sym} 2220 670 0 1 {name=l94 lab=out}
C {devices/lab_pin.sym} 2220 730 0 1 {name=l95 lab=toggle_run_p}
C {devices/lab_pin.sym} 2220 700 0 1 {name=l96 lab=vdd}
T {nfin=2: pairs with Ntoggle_tg1n} 2310 660 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 100 900 0 0 {name=Nrun_sync_n model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 80 900 0 0 {name=l97 lab=sync_slave}
C {devices/lab_pin.sym} 120 870 0 1 {name=l98 lab=toggle_master}
C {devices/lab_pin.sym} 120 930 0 1 {name=l99 lab=toggle_run_n}
C {devices/lab_pin.sym} 120 900 0 1 {name=l100 lab=vss}
T {nfin=2: hold gate in series with the master input, as wide as it} 210 860 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 520 900 0 0 {name=Nrun_delay_n model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 500 900 0 0 {name=l101 lab=delay_q}
C {devices/lab_pin.sym} 540 870 0 1 {name=l102 lab=toggle_master}
C {devices/lab_pin.sym} 540 930 0 1 {name=l103 lab=toggle_run_n}
C {devices/lab_pin.sym} 540 900 0 1 {name=l104 lab=vss}
T {nfin=2: as Nrun_sync_n} 630 860 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 940 900 0 0 {name=Nrun_sync_p model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 920 900 0 0 {name=l105 lab=sync_q}
C {devices/lab_pin.sym} 960 870 0 1 {name=l106 lab=toggle_run_p}
C {devices/lab_pin.sym} 960 930 0 1 {name=l107 lab=toggle_master}
C {devices/lab_pin.sym} 960 900 0 1 {name=l108 lab=vdd}
T {nfin=2: as Nrun_sync_n} 1050 860 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 1360 900 0 0 {name=Nrun_delay_p model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 1340 900 0 0 {name=l109 lab=delay_slave}
C {devices/lab_pin.sym} 1380 870 0 1 {name=l110 lab=toggle_run_p}
C {devices/lab_pin.sym} 1380 930 0 1 {name=l111 lab=toggle_master}
C {devices/lab_pin.sym} 1380 900 0 1 {name=l112 lab=vdd}
T {nfin=2: as Nrun_sync_n} 1470 860 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 1780 900 0 0 {name=Nmaster_set_clock model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 1760 900 0 0 {name=l113 lab=local_clockb}
C {devices/lab_pin.sym} 1800 870 0 1 {name=l114 lab=vdd}
C {devices/lab_pin.sym} 1800 930 0 1 {name=l115 lab=master_set_mid}
C {devices/lab_pin.sym} 1800 900 0 1 {name=l116 lab=vdd}
T {nfin=2: sets the master while clock high under reset, as the old keeper did} 1890 860 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 2200 900 0 0 {name=Nmaster_set model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 2180 900 0 0 {name=l117 lab=resetb}
C {devices/lab_pin.sym} 2220 870 0 1 {name=l118 lab=master_set_mid}
C {devices/lab_pin.sym} 2220 930 0 1 {name=l119 lab=toggle_master}
C {devices/lab_pin.sym} 2220 900 0 1 {name=l120 lab=vdd}
T {nfin=2: in series with Nmaster_set_clock} 2310 860 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 100 1100 0 0 {name=Ntoggle_norpa model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 80 1100 0 0 {name=l121 lab=toggle_master}
C {devices/lab_pin.sym} 120 1070 0 1 {name=l122 lab=vdd}
C {devices/lab_pin.sym} 120 1130 0 1 {name=l123 lab=toggle_nor_mid}
C {devices/lab_pin.sym} 120 1100 0 1 {name=l124 lab=vdd}
T {nfin=4: two-stack pull-up as strong as the copy inverter's} 210 1060 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 520 1100 0 0 {name=Ntoggle_norpb model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 500 1100 0 0 {name=l125 lab=reset}
C {devices/lab_pin.sym} 540 1070 0 1 {name=l126 lab=toggle_nor_mid}
C {devices/lab_pin.sym} 540 1130 0 1 {name=l127 lab=toggle_masterb}
C {devices/lab_pin.sym} 540 1100 0 1 {name=l128 lab=vdd}
T {nfin=4: in series with Ntoggle_norpa} 630 1060 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 940 1100 0 0 {name=Ntoggle_norna model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 920 1100 0 0 {name=l129 lab=toggle_master}
C {devices/lab_pin.sym} 960 1070 0 1 {name=l130 lab=toggle_masterb}
C {devices/lab_pin.sym} 960 1130 0 1 {name=l131 lab=vss}
C {devices/lab_pin.sym} 960 1100 0 1 {name=l132 lab=vss}
T {nfin=2: drives slave a and the copy inverter} 1050 1060 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 1360 1100 0 0 {name=Ntoggle_nornb model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 1340 1100 0 0 {name=l133 lab=reset}
C {devices/lab_pin.sym} 1380 1070 0 1 {name=l134 lab=toggle_masterb}
C {devices/lab_pin.sym} 1380 1130 0 1 {name=l135 lab=vss}
C {devices/lab_pin.sym} 1380 1100 0 1 {name=l136 lab=vss}
T {nfin=2: reset holds slave a's input low} 1470 1060 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 1780 1100 0 0 {name=Ntoggle_g2p model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 1760 1100 0 0 {name=l137 lab=toggle_masterb}
C {devices/lab_pin.sym} 1800 1070 0 1 {name=l138 lab=vdd}
C {devices/lab_pin.sym} 1800 1130 0 1 {name=l139 lab=toggle_master_copy}
C {devices/lab_pin.sym} 1800 1100 0 1 {name=l140 lab=vdd}
T {nfin=2: drives slave b as the NOR drives slave a} 1890 1060 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 2200 1100 0 0 {name=Ntoggle_g2n model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 2180 1100 0 0 {name=l141 lab=toggle_masterb}
C {devices/lab_pin.sym} 2220 1070 0 1 {name=l142 lab=toggle_master_copy}
C {devices/lab_pin.sym} 2220 1130 0 1 {name=l143 lab=vss}
C {devices/lab_pin.sym} 2220 1100 0 1 {name=l144 lab=vss}
T {nfin=2: pairs with Ntoggle_g2p} 2310 1060 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 100 1300 0 0 {name=Ntoggle_tg2n model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 80 1300 0 0 {name=l145 lab=local_clock}
C {devices/lab_pin.sym} 120 1270 0 1 {name=l146 lab=toggle_slave_a}
C {devices/lab_pin.sym} 120 1330 0 1 {name=l147 lab=toggle_masterb}
C {devices/lab_pin.sym} 120 1300 0 1 {name=l148 lab=vss}
T {nfin=2: slave a, open while clock high} 210 1260 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 520 1300 0 0 {name=Ntoggle_tg2p model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 500 1300 0 0 {name=l149 lab=local_clockb}
C {devices/lab_pin.sym} 540 1270 0 1 {name=l150 lab=toggle_masterb}
C {devices/lab_pin.sym} 540 1330 0 1 {name=l151 lab=toggle_slave_a}
C {devices/lab_pin.sym} 540 1300 0 1 {name=l152 lab=vdd}
T {nfin=2: pairs with Ntoggle_tg2n} 630 1260 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 940 1300 0 0 {name=Ntoggle_tg3n model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 920 1300 0 0 {name=l153 lab=local_clock}
C {devices/lab_pin.sym} 960 1270 0 1 {name=l154 lab=toggle_slave_b}
C {devices/lab_pin.sym} 960 1330 0 1 {name=l155 lab=toggle_master_copy}
C {devices/lab_pin.sym} 960 1300 0 1 {name=l156 lab=vss}
T {nfin=2: slave b, equal to slave a so both outputs start together} 1050 1260 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 1360 1300 0 0 {name=Ntoggle_tg3p model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 1340 1300 0 0 {name=l157 lab=local_clockb}
C {devices/lab_pin.sym} 1380 1270 0 1 {name=l158 lab=toggle_master_copy}
C {devices/lab_pin.sym} 1380 1330 0 1 {name=l159 lab=toggle_slave_b}
C {devices/lab_pin.sym} 1380 1300 0 1 {name=l160 lab=vdd}
T {nfin=2: pairs with Ntoggle_tg3n} 1470 1260 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 1780 1300 0 0 {name=Nreset_slave_a model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1760 1300 0 0 {name=l161 lab=reset}
C {devices/lab_pin.sym} 1800 1270 0 1 {name=l162 lab=toggle_slave_a}
C {devices/lab_pin.sym} 1800 1330 0 1 {name=l163 lab=vss}
C {devices/lab_pin.sym} 1800 1300 0 1 {name=l164 lab=vss}
T {nfin=1: holds outb high under reset with no input clock} 1890 1260 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 2200 1300 0 0 {name=Nreset_slave_b model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 2180 1300 0 0 {name=l165 lab=resetb}
C {devices/lab_pin.sym} 2220 1270 0 1 {name=l166 lab=vdd}
C {devices/lab_pin.sym} 2220 1330 0 1 {name=l167 lab=toggle_slave_b}
C {devices/lab_pin.sym} 2220 1300 0 1 {name=l168 lab=vdd}
T {nfin=1: holds out low under reset with no input clock} 2310 1260 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 100 1500 0 0 {name=Noutbp model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 80 1500 0 0 {name=l169 lab=toggle_slave_a}
C {devices/lab_pin.sym} 120 1470 0 1 {name=l170 lab=vdd}
C {devices/lab_pin.sym} 120 1530 0 1 {name=l171 lab=outb}
C {devices/lab_pin.sym} 120 1500 0 1 {name=l172 lab=vdd}
T {nfin=4: 12 latch clocks, clock to outb 43 ps at ss} 210 1460 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 520 1500 0 0 {name=Noutbn model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 500 1500 0 0 {name=l173 lab=toggle_slave_a}
C {devices/lab_pin.sym} 540 1470 0 1 {name=l174 lab=outb}
C {devices/lab_pin.sym} 540 1530 0 1 {name=l175 lab=vss}
C {devices/lab_pin.sym} 540 1500 0 1 {name=l176 lab=vss}
T {nfin=4: as its pull-up, outb rise and fall 43.2 and 41.2 ps at ss} 630 1460 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 940 1500 0 0 {name=Noutp model=pmos_lvt nfin=6}
C {devices/lab_pin.sym} 920 1500 0 0 {name=l177 lab=toggle_slave_b}
C {devices/lab_pin.sym} 960 1470 0 1 {name=l178 lab=vdd}
C {devices/lab_pin.sym} 960 1530 0 1 {name=l179 lab=out}
C {devices/lab_pin.sym} 960 1500 0 1 {name=l180 lab=vdd}
T {nfin=6: 12 latch clocks and the next divider, clock to out 42 ps at ss} 1050 1460 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 1360 1500 0 0 {name=Noutn model=nmos_lvt nfin=6}
C {devices/lab_pin.sym} 1340 1500 0 0 {name=l181 lab=toggle_slave_b}
C {devices/lab_pin.sym} 1380 1470 0 1 {name=l182 lab=out}
C {devices/lab_pin.sym} 1380 1530 0 1 {name=l183 lab=vss}
C {devices/lab_pin.sym} 1380 1500 0 1 {name=l184 lab=vss}
T {nfin=6: as its pull-up, out rise and fall 42.0 and 43.3 ps at ss} 1470 1460 0 0 0.2 0.2 {}
