v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -100 0 0 {name=p1 lab=clock}
C {devices/ipin.sym} -300 -60 0 0 {name=p2 lab=reset}
C {devices/opin.sym} -300 -20 0 0 {name=p3 lab=out}
C {devices/opin.sym} -300 20 0 0 {name=p4 lab=outb}
C {devices/iopin.sym} -300 60 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 100 0 0 {name=p6 lab=vss}
C {symbols/pfet.sym} 100 100 0 0 {name=Nclock_in_p model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 80 100 0 0 {name=l1 lab=clock}
C {devices/lab_pin.sym} 120 70 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 120 130 0 1 {name=l3 lab=local_clockb}
C {devices/lab_pin.sym} 120 100 0 1 {name=l4 lab=vdd}
T {nfin=2: 4 fins on the input clock, so clock to out matches the slip cell without its synchroniser load} 210 60 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 520 100 0 0 {name=Nclock_in_n model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 500 100 0 0 {name=l5 lab=clock}
C {devices/lab_pin.sym} 540 70 0 1 {name=l6 lab=local_clockb}
C {devices/lab_pin.sym} 540 130 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 540 100 0 1 {name=l8 lab=vss}
T {nfin=2: pairs with Nclock_in_p, 3 fins gave clock to out 1 ps early} 630 60 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 940 100 0 0 {name=Nclock_buffer_p model=pmos_lvt nfin=3}
C {devices/lab_pin.sym} 920 100 0 0 {name=l9 lab=local_clockb}
C {devices/lab_pin.sym} 960 70 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 960 130 0 1 {name=l11 lab=local_clock}
C {devices/lab_pin.sym} 960 100 0 1 {name=l12 lab=vdd}
T {nfin=3: opens the slave gates, as in the slip cell} 1050 60 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 1360 100 0 0 {name=Nclock_buffer_n model=nmos_lvt nfin=3}
C {devices/lab_pin.sym} 1340 100 0 0 {name=l13 lab=local_clockb}
C {devices/lab_pin.sym} 1380 70 0 1 {name=l14 lab=local_clock}
C {devices/lab_pin.sym} 1380 130 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1380 100 0 1 {name=l16 lab=vss}
T {nfin=3: pairs with Nclock_buffer_p, 2 fins gave clock to outb 1.3 ps early at ss} 1470 60 0 0 0.2 0.2 {}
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
C {symbols/nfet.sym} 100 300 0 0 {name=Ntoggle_tg1n model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 80 300 0 0 {name=l25 lab=local_clockb}
C {devices/lab_pin.sym} 120 270 0 1 {name=l26 lab=toggle_master}
C {devices/lab_pin.sym} 120 330 0 1 {name=l27 lab=out}
C {devices/lab_pin.sym} 120 300 0 1 {name=l28 lab=vss}
T {nfin=2: master input from out, open while clock low} 210 260 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 520 300 0 0 {name=Ntoggle_tg1p model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 500 300 0 0 {name=l29 lab=local_clock}
C {devices/lab_pin.sym} 540 270 0 1 {name=l30 lab=out}
C {devices/lab_pin.sym} 540 330 0 1 {name=l31 lab=toggle_master}
C {devices/lab_pin.sym} 540 300 0 1 {name=l32 lab=vdd}
T {nfin=2: pairs with Ntoggle_tg1n} 630 260 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 940 300 0 0 {name=Nmaster_set_clock model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 920 300 0 0 {name=l33 lab=local_clockb}
C {devices/lab_pin.sym} 960 270 0 1 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 960 330 0 1 {name=l35 lab=master_set_mid}
C {devices/lab_pin.sym} 960 300 0 1 {name=l36 lab=vdd}
T {nfin=1: sets the master while clock high under reset, with 2 fins the release window closed 8 ps early} 1050 260 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 1360 300 0 0 {name=Nmaster_set model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 1340 300 0 0 {name=l37 lab=resetb}
C {devices/lab_pin.sym} 1380 270 0 1 {name=l38 lab=master_set_mid}
C {devices/lab_pin.sym} 1380 330 0 1 {name=l39 lab=toggle_master}
C {devices/lab_pin.sym} 1380 300 0 1 {name=l40 lab=vdd}
T {nfin=1: in series with Nmaster_set_clock} 1470 260 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 1780 300 0 0 {name=Ntoggle_norpa model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 1760 300 0 0 {name=l41 lab=toggle_master}
C {devices/lab_pin.sym} 1800 270 0 1 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 1800 330 0 1 {name=l43 lab=toggle_nor_mid}
C {devices/lab_pin.sym} 1800 300 0 1 {name=l44 lab=vdd}
T {nfin=4: two-stack pull-up as strong as the copy inverter's} 1890 260 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 2200 300 0 0 {name=Ntoggle_norpb model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 2180 300 0 0 {name=l45 lab=reset}
C {devices/lab_pin.sym} 2220 270 0 1 {name=l46 lab=toggle_nor_mid}
C {devices/lab_pin.sym} 2220 330 0 1 {name=l47 lab=toggle_masterb}
C {devices/lab_pin.sym} 2220 300 0 1 {name=l48 lab=vdd}
T {nfin=4: in series with Ntoggle_norpa} 2310 260 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 100 500 0 0 {name=Ntoggle_norna model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 80 500 0 0 {name=l49 lab=toggle_master}
C {devices/lab_pin.sym} 120 470 0 1 {name=l50 lab=toggle_masterb}
C {devices/lab_pin.sym} 120 530 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 120 500 0 1 {name=l52 lab=vss}
T {nfin=2: drives slave a and the copy inverter} 210 460 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 520 500 0 0 {name=Ntoggle_nornb model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 500 500 0 0 {name=l53 lab=reset}
C {devices/lab_pin.sym} 540 470 0 1 {name=l54 lab=toggle_masterb}
C {devices/lab_pin.sym} 540 530 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 540 500 0 1 {name=l56 lab=vss}
T {nfin=2: reset holds slave a's input low} 630 460 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 940 500 0 0 {name=Ntoggle_g2p model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 920 500 0 0 {name=l57 lab=toggle_masterb}
C {devices/lab_pin.sym} 960 470 0 1 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 960 530 0 1 {name=l59 lab=toggle_master_copy}
C {devices/lab_pin.sym} 960 500 0 1 {name=l60 lab=vdd}
T {nfin=2: drives slave b as the NOR drives slave a} 1050 460 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 1360 500 0 0 {name=Ntoggle_g2n model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 1340 500 0 0 {name=l61 lab=toggle_masterb}
C {devices/lab_pin.sym} 1380 470 0 1 {name=l62 lab=toggle_master_copy}
C {devices/lab_pin.sym} 1380 530 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1380 500 0 1 {name=l64 lab=vss}
T {nfin=2: pairs with Ntoggle_g2p} 1470 460 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 1780 500 0 0 {name=Ntoggle_tg2n model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 1760 500 0 0 {name=l65 lab=local_clock}
C {devices/lab_pin.sym} 1800 470 0 1 {name=l66 lab=toggle_slave_a}
C {devices/lab_pin.sym} 1800 530 0 1 {name=l67 lab=toggle_masterb}
C {devices/lab_pin.sym} 1800 500 0 1 {name=l68 lab=vss}
T {nfin=2: slave a, open while clock high} 1890 460 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 2200 500 0 0 {name=Ntoggle_tg2p model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 2180 500 0 0 {name=l69 lab=local_clockb}
C {devices/lab_pin.sym} 2220 470 0 1 {name=l70 lab=toggle_masterb}
C {devices/lab_pin.sym} 2220 530 0 1 {name=l71 lab=toggle_slave_a}
C {devices/lab_pin.sym} 2220 500 0 1 {name=l72 lab=vdd}
T {nfin=2: pairs with Ntoggle_tg2n} 2310 460 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 100 700 0 0 {name=Ntoggle_tg3n model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 80 700 0 0 {name=l73 lab=local_clock}
C {devices/lab_pin.sym} 120 670 0 1 {name=l74 lab=toggle_slave_b}
C {devices/lab_pin.sym} 120 730 0 1 {name=l75 lab=toggle_master_copy}
C {devices/lab_pin.sym} 120 700 0 1 {name=l76 lab=vss}
T {nfin=2: slave b, equal to slave a so both outputs start together} 210 660 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 520 700 0 0 {name=Ntoggle_tg3p model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 500 700 0 0 {name=l77 lab=local_clockb}
C {devices/lab_pin.sym} 540 670 0 1 {name=l78 lab=toggle_master_copy}
C {devices/lab_pin.sym} 540 730 0 1 {name=l79 lab=toggle_slave_b}
C {devices/lab_pin.sym} 540 700 0 1 {name=l80 lab=vdd}
T {nfin=2: pairs with Ntoggle_tg3n} 630 660 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 940 700 0 0 {name=Nreset_slave_a model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 920 700 0 0 {name=l81 lab=reset}
C {devices/lab_pin.sym} 960 670 0 1 {name=l82 lab=toggle_slave_a}
C {devices/lab_pin.sym} 960 730 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 960 700 0 1 {name=l84 lab=vss}
T {nfin=1: holds outb high under reset with no input clock} 1050 660 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 1360 700 0 0 {name=Nreset_slave_b model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 1340 700 0 0 {name=l85 lab=resetb}
C {devices/lab_pin.sym} 1380 670 0 1 {name=l86 lab=vdd}
C {devices/lab_pin.sym} 1380 730 0 1 {name=l87 lab=toggle_slave_b}
C {devices/lab_pin.sym} 1380 700 0 1 {name=l88 lab=vdd}
T {nfin=1: holds out low under reset with no input clock} 1470 660 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 1780 700 0 0 {name=Noutbp model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 1760 700 0 0 {name=l89 lab=toggle_slave_a}
C {devices/lab_pin.sym} 1800 670 0 1 {name=l90 lab=vdd}
C {devices/lab_pin.sym} 1800 730 0 1 {name=l91 lab=outb}
C {devices/lab_pin.sym} 1800 700 0 1 {name=l92 lab=vdd}
T {nfin=4: as in the slip cell, 12 latch clock pins} 1890 660 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 2200 700 0 0 {name=Noutbn model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 2180 700 0 0 {name=l93 lab=toggle_slave_a}
C {devices/lab_pin.sym} 2220 670 0 1 {name=l94 lab=outb}
C {devices/lab_pin.sym} 2220 730 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 2220 700 0 1 {name=l96 lab=vss}
T {nfin=4: pairs with Noutbp} 2310 660 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 100 900 0 0 {name=Noutp model=pmos_lvt nfin=6}
C {devices/lab_pin.sym} 80 900 0 0 {name=l97 lab=toggle_slave_b}
C {devices/lab_pin.sym} 120 870 0 1 {name=l98 lab=vdd}
C {devices/lab_pin.sym} 120 930 0 1 {name=l99 lab=out}
C {devices/lab_pin.sym} 120 900 0 1 {name=l100 lab=vdd}
T {nfin=6: as in the slip cell, 12 latch clock pins and the next divider} 210 860 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 520 900 0 0 {name=Noutn model=nmos_lvt nfin=6}
C {devices/lab_pin.sym} 500 900 0 0 {name=l101 lab=toggle_slave_b}
C {devices/lab_pin.sym} 540 870 0 1 {name=l102 lab=out}
C {devices/lab_pin.sym} 540 930 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 540 900 0 1 {name=l104 lab=vss}
T {nfin=6: pairs with Noutp} 630 860 0 0 0.2 0.2 {}
