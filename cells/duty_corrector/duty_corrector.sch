v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=in}
C {devices/ipin.sym} -400 -360 0 0 {name=p2 lab=ck_sense}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=ckb_sense}
C {devices/opin.sym} -400 -280 0 0 {name=p4 lab=out}
C {devices/iopin.sym} -400 -240 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=vss}
C {devices/res.sym} 0 0 0 0 {name=Rck1 value="\{25e3*res_scale\}"}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=ck_sense}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=ck_filter}
T {two 0.125 ns poles a side: about 10 mV of 8 GHz ripple, little delay in the loop} 70 50 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 0 0 0 {name=Cck1 value="\{5f*cap_scale\}"}
C {devices/lab_pin.sym} 600 -30 0 1 {name=l3 lab=ck_filter}
C {devices/lab_pin.sym} 600 30 0 1 {name=l4 lab=vss}
T {5 fF with 25 kohm: 0.125 ns} 670 50 0 0 0.2 0.2 {}
C {devices/res.sym} 1200 0 0 0 {name=Rck2 value="\{25e3*res_scale\}"}
C {devices/lab_pin.sym} 1200 -30 0 1 {name=l5 lab=ck_filter}
C {devices/lab_pin.sym} 1200 30 0 1 {name=l6 lab=ck_average}
T {second pole, as the first} 1270 50 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 0 0 0 {name=Cck2 value="\{5f*cap_scale\}"}
C {devices/lab_pin.sym} 1800 -30 0 1 {name=l7 lab=ck_average}
C {devices/lab_pin.sym} 1800 30 0 1 {name=l8 lab=vss}
T {5 fF: second 0.125 ns pole} 1870 50 0 0 0.2 0.2 {}
C {devices/res.sym} 0 250 0 0 {name=Rckb1 value="\{25e3*res_scale\}"}
C {devices/lab_pin.sym} 0 220 0 1 {name=l9 lab=ckb_sense}
C {devices/lab_pin.sym} 0 280 0 1 {name=l10 lab=ckb_filter}
T {matched to the CK side} 70 300 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 250 0 0 {name=Cckb1 value="\{5f*cap_scale\}"}
C {devices/lab_pin.sym} 600 220 0 1 {name=l11 lab=ckb_filter}
C {devices/lab_pin.sym} 600 280 0 1 {name=l12 lab=vss}
T {as Cck1} 670 300 0 0 0.2 0.2 {}
C {devices/res.sym} 1200 250 0 0 {name=Rckb2 value="\{25e3*res_scale\}"}
C {devices/lab_pin.sym} 1200 220 0 1 {name=l13 lab=ckb_filter}
C {devices/lab_pin.sym} 1200 280 0 1 {name=l14 lab=ckb_average}
T {as Rck2} 1270 300 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 250 0 0 {name=Cckb2 value="\{5f*cap_scale\}"}
C {devices/lab_pin.sym} 1800 220 0 1 {name=l15 lab=ckb_average}
C {devices/lab_pin.sym} 1800 280 0 1 {name=l16 lab=vss}
T {as Cck2} 1870 300 0 0 0.2 0.2 {}
C {devices/res.sym} 0 500 0 0 {name=Rtail value="\{50e3*res_scale\}"}
C {devices/lab_pin.sym} 0 470 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 0 530 0 1 {name=l18 lab=tail}
T {about 3 uA of tail at ss: sets the slew of control through Cmiller} 70 550 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 600 500 0 0 {name=Nin1 model=pmos_slvt nfin=2}
C {devices/lab_pin.sym} 620 470 0 1 {name=l19 lab=tail_ck}
C {devices/lab_pin.sym} 580 500 0 0 {name=l20 lab=ck_average}
C {devices/lab_pin.sym} 620 530 0 1 {name=l21 lab=mirror}
C {devices/lab_pin.sym} 620 500 0 1 {name=l22 lab=vdd}
T {slvt: the pair works at the clock's mean, half the supply, at 0.665 V. Sixteen in parallel a side give sixteen times the gate area and a quarter of the threshold mismatch, so the loop's offset holds CK high time within about 0.5 ps sigma} 670 550 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 1200 500 0 0 {name=Nin2 model=pmos_slvt nfin=2}
C {devices/lab_pin.sym} 1220 470 0 1 {name=l23 lab=tail_ckb}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l24 lab=ckb_average}
C {devices/lab_pin.sym} 1220 530 0 1 {name=l25 lab=first_stage}
C {devices/lab_pin.sym} 1220 500 0 1 {name=l26 lab=vdd}
T {nfin=2: same as Nin1 and sixteen in parallel, so the averages match at zero offset} 1270 550 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 1800 500 0 0 {name=Nmirror model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1820 470 0 1 {name=l27 lab=mirror}
C {devices/lab_pin.sym} 1780 500 0 0 {name=l28 lab=mirror}
C {devices/lab_pin.sym} 1820 530 0 1 {name=l29 lab=mirror_source}
C {devices/lab_pin.sym} 1820 500 0 1 {name=l30 lab=vss}
T {nfin=1: mirror load, smallest, sixteen in parallel on a 40 kohm source resistor to cut its share of the offset} 1870 550 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 0 750 0 0 {name=Nload model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 20 720 0 1 {name=l31 lab=first_stage}
C {devices/lab_pin.sym} -20 750 0 0 {name=l32 lab=mirror}
C {devices/lab_pin.sym} 20 780 0 1 {name=l33 lab=load_source}
C {devices/lab_pin.sym} 20 750 0 1 {name=l34 lab=vss}
T {nfin=1: as Nmirror and sixteen in parallel, so first_stage sits at the mirror's voltage in balance} 70 800 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 750 0 0 {name=Cup value="\{10f*cap_scale\}"}
C {devices/lab_pin.sym} 600 720 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 600 780 0 1 {name=l36 lab=control}
T {split to both rails, so control powers up near mid-supply} 670 800 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 750 0 0 {name=Cdown value="\{10f*cap_scale\}"}
C {devices/lab_pin.sym} 1200 720 0 1 {name=l37 lab=control}
C {devices/lab_pin.sym} 1200 780 0 1 {name=l38 lab=vss}
T {20 fF in all: small beside Cmiller, so the second stage's pole stays fast} 1270 800 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 1800 750 0 0 {name=Nstarvep model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 1820 720 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 1780 750 0 0 {name=l40 lab=control}
C {devices/lab_pin.sym} 1820 780 0 1 {name=l41 lab=source_p}
C {devices/lab_pin.sym} 1820 750 0 1 {name=l42 lab=vdd}
T {nfin=2: control slows the rise of x as it speeds the fall} 1870 800 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 0 1000 0 0 {name=Nkeepp model=pmos_rvt nfin=1}
C {devices/lab_pin.sym} 20 970 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l44 lab=vss}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l45 lab=source_p}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l46 lab=vdd}
T {rvt nfin=1: keeps x switching at either end of control} 70 1050 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 600 1000 0 0 {name=Nadjustp model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 620 970 0 1 {name=l47 lab=source_p}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l48 lab=in}
C {devices/lab_pin.sym} 620 1030 0 1 {name=l49 lab=x}
C {devices/lab_pin.sym} 620 1000 0 1 {name=l50 lab=vdd}
T {nfin=2: the starved stage} 670 1050 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 1200 1000 0 0 {name=Nadjustn model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 1220 970 0 1 {name=l51 lab=x}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l52 lab=in}
C {devices/lab_pin.sym} 1220 1030 0 1 {name=l53 lab=source_n}
C {devices/lab_pin.sym} 1220 1000 0 1 {name=l54 lab=vss}
T {nfin=2: as Nadjustp} 1270 1050 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 1800 1000 0 0 {name=Nstarven model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 1820 970 0 1 {name=l55 lab=source_n}
C {devices/lab_pin.sym} 1780 1000 0 0 {name=l56 lab=control}
C {devices/lab_pin.sym} 1820 1030 0 1 {name=l57 lab=vss}
C {devices/lab_pin.sym} 1820 1000 0 1 {name=l58 lab=vss}
T {nfin=2: mirror of Nstarvep} 1870 1050 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 0 1250 0 0 {name=Nkeepn model=nmos_rvt nfin=1}
C {devices/lab_pin.sym} 20 1220 0 1 {name=l59 lab=source_n}
C {devices/lab_pin.sym} -20 1250 0 0 {name=l60 lab=vdd}
C {devices/lab_pin.sym} 20 1280 0 1 {name=l61 lab=vss}
C {devices/lab_pin.sym} 20 1250 0 1 {name=l62 lab=vss}
T {rvt nfin=1: as Nkeepp} 70 1300 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 1250 0 0 {name=Cslow value="\{0.7f*cap_scale\}"}
C {devices/lab_pin.sym} 600 1220 0 1 {name=l63 lab=x}
C {devices/lab_pin.sym} 600 1280 0 1 {name=l64 lab=vss}
T {slows x, so control spans about 15 to 80 ps of CK high time at ss} 670 1300 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 1200 1250 0 0 {name=Noutp model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 1220 1220 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1180 1250 0 0 {name=l66 lab=x}
C {devices/lab_pin.sym} 1220 1280 0 1 {name=l67 lab=out}
C {devices/lab_pin.sym} 1220 1250 0 1 {name=l68 lab=vdd}
T {nfin=4: drives the splitter input like the deskew line's last stage} 1270 1300 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 1800 1250 0 0 {name=Noutn model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 1820 1220 0 1 {name=l69 lab=out}
C {devices/lab_pin.sym} 1780 1250 0 0 {name=l70 lab=x}
C {devices/lab_pin.sym} 1820 1280 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1820 1250 0 1 {name=l72 lab=vss}
T {nfin=4: as Noutp} 1870 1300 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 0 1500 0 0 {name=Nsecond model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l73 lab=control}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l74 lab=first_stage}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l76 lab=vss}
T {nfin=4: at four mirror currents and without degeneration it balances with first_stage at the mirror's voltage at any control} 70 1550 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 600 1500 0 0 {name=Nsource model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 620 1470 0 1 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 580 1500 0 0 {name=l78 lab=bias}
C {devices/lab_pin.sym} 620 1530 0 1 {name=l79 lab=control}
C {devices/lab_pin.sym} 620 1500 0 1 {name=l80 lab=vdd}
T {nfin=4: four copies of Nbias, about 5 uA at ss} 670 1550 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 1200 1500 0 0 {name=Nbias model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 1220 1470 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l82 lab=bias}
C {devices/lab_pin.sym} 1220 1530 0 1 {name=l83 lab=bias}
C {devices/lab_pin.sym} 1220 1500 0 1 {name=l84 lab=vdd}
T {nfin=1: diode for the second stage's load} 1270 1550 0 0 0.2 0.2 {}
C {devices/res.sym} 1800 1500 0 0 {name=Rbias value="\{300e3*res_scale\}"}
C {devices/lab_pin.sym} 1800 1470 0 1 {name=l85 lab=bias}
C {devices/lab_pin.sym} 1800 1530 0 1 {name=l86 lab=vss}
T {300 kohm: about half the tail current, so Nsource matches four mirror currents} 1870 1550 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1750 0 0 {name=Cmiller value="\{40f*cap_scale\}"}
C {devices/lab_pin.sym} 0 1720 0 1 {name=l87 lab=first_stage}
C {devices/lab_pin.sym} 0 1780 0 1 {name=l88 lab=miller}
T {integrator: sets the loop time constant, and with the tail current a slew of about 75 mV/ns at ss} 70 1800 0 0 0.2 0.2 {}
C {devices/res.sym} 600 1750 0 0 {name=Rzero value="\{30e3*res_scale\}"}
C {devices/lab_pin.sym} 600 1720 0 1 {name=l89 lab=miller}
C {devices/lab_pin.sym} 600 1780 0 1 {name=l90 lab=control}
T {30 kohm: a zero near the loop crossover, which stops the overshoot after slewing} 670 1800 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 0 2000 0 0 {name=Nin1b model=pmos_slvt nfin=2}
C {devices/lab_pin.sym} 20 1970 0 1 {name=l91 lab=tail_ck}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l92 lab=ck_average}
C {devices/lab_pin.sym} 20 2030 0 1 {name=l93 lab=mirror}
C {devices/lab_pin.sym} 20 2000 0 1 {name=l94 lab=vdd}
T {as Nin1} 70 2050 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 600 2000 0 0 {name=Nin1c model=pmos_slvt nfin=2}
C {devices/lab_pin.sym} 620 1970 0 1 {name=l95 lab=tail_ck}
C {devices/lab_pin.sym} 580 2000 0 0 {name=l96 lab=ck_average}
C {devices/lab_pin.sym} 620 2030 0 1 {name=l97 lab=mirror}
C {devices/lab_pin.sym} 620 2000 0 1 {name=l98 lab=vdd}
T {as Nin1} 670 2050 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 1200 2000 0 0 {name=Nin1d model=pmos_slvt nfin=2}
C {devices/lab_pin.sym} 1220 1970 0 1 {name=l99 lab=tail_ck}
C {devices/lab_pin.sym} 1180 2000 0 0 {name=l100 lab=ck_average}
C {devices/lab_pin.sym} 1220 2030 0 1 {name=l101 lab=mirror}
C {devices/lab_pin.sym} 1220 2000 0 1 {name=l102 lab=vdd}
T {as Nin1} 1270 2050 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 1800 2000 0 0 {name=Nin1e model=pmos_slvt nfin=2}
C {devices/lab_pin.sym} 1820 1970 0 1 {name=l103 lab=tail_ck}
C {devices/lab_pin.sym} 1780 2000 0 0 {name=l104 lab=ck_average}
C {devices/lab_pin.sym} 1820 2030 0 1 {name=l105 lab=mirror}
C {devices/lab_pin.sym} 1820 2000 0 1 {name=l106 lab=vdd}
T {as Nin1} 1870 2050 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 2400 2000 0 0 {name=Nin1f model=pmos_slvt nfin=2}
C {devices/lab_pin.sym} 2420 1970 0 1 {name=l107 lab=tail_ck}
C {devices/lab_pin.sym} 2380 2000 0 0 {name=l108 lab=ck_average}
C {devices/lab_pin.sym} 2420 2030 0 1 {name=l109 lab=mirror}
C {devices/lab_pin.sym} 2420 2000 0 1 {name=l110 lab=vdd}
T {as Nin1} 2470 2050 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 0 2250 0 0 {name=Nin1g model=pmos_slvt nfin=2}
C {devices/lab_pin.sym} 20 2220 0 1 {name=l111 lab=tail_ck}
C {devices/lab_pin.sym} -20 2250 0 0 {name=l112 lab=ck_average}
C {devices/lab_pin.sym} 20 2280 0 1 {name=l113 lab=mirror}
C {devices/lab_pin.sym} 20 2250 0 1 {name=l114 lab=vdd}
T {as Nin1} 70 2300 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 600 2250 0 0 {name=Nin1h model=pmos_slvt nfin=2}
C {devices/lab_pin.sym} 620 2220 0 1 {name=l115 lab=tail_ck}
C {devices/lab_pin.sym} 580 2250 0 0 {name=l116 lab=ck_average}
C {devices/lab_pin.sym} 620 2280 0 1 {name=l117 lab=mirror}
C {devices/lab_pin.sym} 620 2250 0 1 {name=l118 lab=vdd}
T {as Nin1} 670 2300 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 1200 2250 0 0 {name=Nin1i model=pmos_slvt nfin=2}
C {devices/lab_pin.sym} 1220 2220 0 1 {name=l119 lab=tail_ck}
C {devices/lab_pin.sym} 1180 2250 0 0 {name=l120 lab=ck_average}
C {devices/lab_pin.sym} 1220 2280 0 1 {name=l121 lab=mirror}
C {devices/lab_pin.sym} 1220 2250 0 1 {name=l122 lab=vdd}
T {as Nin1} 1270 2300 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 1800 2250 0 0 {name=Nin1j model=pmos_slvt nfin=2}
C {devices/lab_pin.sym} 1820 2220 0 1 {name=l123 lab=tail_ck}
C {devices/lab_pin.sym} 1780 2250 0 0 {name=l124 lab=ck_average}
C {devices/lab_pin.sym} 1820 2280 0 1 {name=l125 lab=mirror}
C {devices/lab_pin.sym} 1820 2250 0 1 {name=l126 lab=vdd}
T {as Nin1} 1870 2300 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 2400 2250 0 0 {name=Nin1k model=pmos_slvt nfin=2}
C {devices/lab_pin.sym} 2420 2220 0 1 {name=l127 lab=tail_ck}
C {devices/lab_pin.sym} 2380 2250 0 0 {name=l128 lab=ck_average}
C {devices/lab_pin.sym} 2420 2280 0 1 {name=l129 lab=mirror}
C {devices/lab_pin.sym} 2420 2250 0 1 {name=l130 lab=vdd}
T {as Nin1} 2470 2300 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 0 2500 0 0 {name=Nin1l model=pmos_slvt nfin=2}
C {devices/lab_pin.sym} 20 2470 0 1 {name=l131 lab=tail_ck}
C {devices/lab_pin.sym} -20 2500 0 0 {name=l132 lab=ck_average}
C {devices/lab_pin.sym} 20 2530 0 1 {name=l133 lab=mirror}
C {devices/lab_pin.sym} 20 2500 0 1 {name=l134 lab=vdd}
T {as Nin1} 70 2550 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 600 2500 0 0 {name=Nin1m model=pmos_slvt nfin=2}
C {devices/lab_pin.sym} 620 2470 0 1 {name=l135 lab=tail_ck}
C {devices/lab_pin.sym} 580 2500 0 0 {name=l136 lab=ck_average}
C {devices/lab_pin.sym} 620 2530 0 1 {name=l137 lab=mirror}
C {devices/lab_pin.sym} 620 2500 0 1 {name=l138 lab=vdd}
T {as Nin1} 670 2550 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 1200 2500 0 0 {name=Nin1n model=pmos_slvt nfin=2}
C {devices/lab_pin.sym} 1220 2470 0 1 {name=l139 lab=tail_ck}
C {devices/lab_pin.sym} 1180 2500 0 0 {name=l140 lab=ck_average}
C {devices/lab_pin.sym} 1220 2530 0 1 {name=l141 lab=mirror}
C {devices/lab_pin.sym} 1220 2500 0 1 {name=l142 lab=vdd}
T {as Nin1} 1270 2550 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 1800 2500 0 0 {name=Nin1o model=pmos_slvt nfin=2}
C {devices/lab_pin.sym} 1820 2470 0 1 {name=l143 lab=tail_ck}
C {devices/lab_pin.sym} 1780 2500 0 0 {name=l144 lab=ck_average}
C {devices/lab_pin.sym} 1820 2530 0 1 {name=l145 lab=mirror}
C {devices/lab_pin.sym} 1820 2500 0 1 {name=l146 lab=vdd}
T {as Nin1} 1870 2550 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 2400 2500 0 0 {name=Nin1p model=pmos_slvt nfin=2}
C {devices/lab_pin.sym} 2420 2470 0 1 {name=l147 lab=tail_ck}
C {devices/lab_pin.sym} 2380 2500 0 0 {name=l148 lab=ck_average}
C {devices/lab_pin.sym} 2420 2530 0 1 {name=l149 lab=mirror}
C {devices/lab_pin.sym} 2420 2500 0 1 {name=l150 lab=vdd}
T {as Nin1} 2470 2550 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 0 2750 0 0 {name=Nin2b model=pmos_slvt nfin=2}
C {devices/lab_pin.sym} 20 2720 0 1 {name=l151 lab=tail_ckb}
C {devices/lab_pin.sym} -20 2750 0 0 {name=l152 lab=ckb_average}
C {devices/lab_pin.sym} 20 2780 0 1 {name=l153 lab=first_stage}
C {devices/lab_pin.sym} 20 2750 0 1 {name=l154 lab=vdd}
T {as Nin2} 70 2800 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 600 2750 0 0 {name=Nin2c model=pmos_slvt nfin=2}
C {devices/lab_pin.sym} 620 2720 0 1 {name=l155 lab=tail_ckb}
C {devices/lab_pin.sym} 580 2750 0 0 {name=l156 lab=ckb_average}
C {devices/lab_pin.sym} 620 2780 0 1 {name=l157 lab=first_stage}
C {devices/lab_pin.sym} 620 2750 0 1 {name=l158 lab=vdd}
T {as Nin2} 670 2800 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 1200 2750 0 0 {name=Nin2d model=pmos_slvt nfin=2}
C {devices/lab_pin.sym} 1220 2720 0 1 {name=l159 lab=tail_ckb}
C {devices/lab_pin.sym} 1180 2750 0 0 {name=l160 lab=ckb_average}
C {devices/lab_pin.sym} 1220 2780 0 1 {name=l161 lab=first_stage}
C {devices/lab_pin.sym} 1220 2750 0 1 {name=l162 lab=vdd}
T {as Nin2} 1270 2800 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 1800 2750 0 0 {name=Nin2e model=pmos_slvt nfin=2}
C {devices/lab_pin.sym} 1820 2720 0 1 {name=l163 lab=tail_ckb}
C {devices/lab_pin.sym} 1780 2750 0 0 {name=l164 lab=ckb_average}
C {devices/lab_pin.sym} 1820 2780 0 1 {name=l165 lab=first_stage}
C {devices/lab_pin.sym} 1820 2750 0 1 {name=l166 lab=vdd}
T {as Nin2} 1870 2800 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 2400 2750 0 0 {name=Nin2f model=pmos_slvt nfin=2}
C {devices/lab_pin.sym} 2420 2720 0 1 {name=l167 lab=tail_ckb}
C {devices/lab_pin.sym} 2380 2750 0 0 {name=l168 lab=ckb_average}
C {devices/lab_pin.sym} 2420 2780 0 1 {name=l169 lab=first_stage}
C {devices/lab_pin.sym} 2420 2750 0 1 {name=l170 lab=vdd}
T {as Nin2} 2470 2800 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 0 3000 0 0 {name=Nin2g model=pmos_slvt nfin=2}
C {devices/lab_pin.sym} 20 2970 0 1 {name=l171 lab=tail_ckb}
C {devices/lab_pin.sym} -20 3000 0 0 {name=l172 lab=ckb_average}
C {devices/lab_pin.sym} 20 3030 0 1 {name=l173 lab=first_stage}
C {devices/lab_pin.sym} 20 3000 0 1 {name=l174 lab=vdd}
T {as Nin2} 70 3050 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 600 3000 0 0 {name=Nin2h model=pmos_slvt nfin=2}
C {devices/lab_pin.sym} 620 2970 0 1 {name=l175 lab=tail_ckb}
C {devices/lab_pin.sym} 580 3000 0 0 {name=l176 lab=ckb_average}
C {devices/lab_pin.sym} 620 3030 0 1 {name=l177 lab=first_stage}
C {devices/lab_pin.sym} 620 3000 0 1 {name=l178 lab=vdd}
T {as Nin2} 670 3050 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 1200 3000 0 0 {name=Nin2i model=pmos_slvt nfin=2}
C {devices/lab_pin.sym} 1220 2970 0 1 {name=l179 lab=tail_ckb}
C {devices/lab_pin.sym} 1180 3000 0 0 {name=l180 lab=ckb_average}
C {devices/lab_pin.sym} 1220 3030 0 1 {name=l181 lab=first_stage}
C {devices/lab_pin.sym} 1220 3000 0 1 {name=l182 lab=vdd}
T {as Nin2} 1270 3050 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 1800 3000 0 0 {name=Nin2j model=pmos_slvt nfin=2}
C {devices/lab_pin.sym} 1820 2970 0 1 {name=l183 lab=tail_ckb}
C {devices/lab_pin.sym} 1780 3000 0 0 {name=l184 lab=ckb_average}
C {devices/lab_pin.sym} 1820 3030 0 1 {name=l185 lab=first_stage}
C {devices/lab_pin.sym} 1820 3000 0 1 {name=l186 lab=vdd}
T {as Nin2} 1870 3050 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 2400 3000 0 0 {name=Nin2k model=pmos_slvt nfin=2}
C {devices/lab_pin.sym} 2420 2970 0 1 {name=l187 lab=tail_ckb}
C {devices/lab_pin.sym} 2380 3000 0 0 {name=l188 lab=ckb_average}
C {devices/lab_pin.sym} 2420 3030 0 1 {name=l189 lab=first_stage}
C {devices/lab_pin.sym} 2420 3000 0 1 {name=l190 lab=vdd}
T {as Nin2} 2470 3050 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 0 3250 0 0 {name=Nin2l model=pmos_slvt nfin=2}
C {devices/lab_pin.sym} 20 3220 0 1 {name=l191 lab=tail_ckb}
C {devices/lab_pin.sym} -20 3250 0 0 {name=l192 lab=ckb_average}
C {devices/lab_pin.sym} 20 3280 0 1 {name=l193 lab=first_stage}
C {devices/lab_pin.sym} 20 3250 0 1 {name=l194 lab=vdd}
T {as Nin2} 70 3300 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 600 3250 0 0 {name=Nin2m model=pmos_slvt nfin=2}
C {devices/lab_pin.sym} 620 3220 0 1 {name=l195 lab=tail_ckb}
C {devices/lab_pin.sym} 580 3250 0 0 {name=l196 lab=ckb_average}
C {devices/lab_pin.sym} 620 3280 0 1 {name=l197 lab=first_stage}
C {devices/lab_pin.sym} 620 3250 0 1 {name=l198 lab=vdd}
T {as Nin2} 670 3300 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 1200 3250 0 0 {name=Nin2n model=pmos_slvt nfin=2}
C {devices/lab_pin.sym} 1220 3220 0 1 {name=l199 lab=tail_ckb}
C {devices/lab_pin.sym} 1180 3250 0 0 {name=l200 lab=ckb_average}
C {devices/lab_pin.sym} 1220 3280 0 1 {name=l201 lab=first_stage}
C {devices/lab_pin.sym} 1220 3250 0 1 {name=l202 lab=vdd}
T {as Nin2} 1270 3300 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 1800 3250 0 0 {name=Nin2o model=pmos_slvt nfin=2}
C {devices/lab_pin.sym} 1820 3220 0 1 {name=l203 lab=tail_ckb}
C {devices/lab_pin.sym} 1780 3250 0 0 {name=l204 lab=ckb_average}
C {devices/lab_pin.sym} 1820 3280 0 1 {name=l205 lab=first_stage}
C {devices/lab_pin.sym} 1820 3250 0 1 {name=l206 lab=vdd}
T {as Nin2} 1870 3300 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 2400 3250 0 0 {name=Nin2p model=pmos_slvt nfin=2}
C {devices/lab_pin.sym} 2420 3220 0 1 {name=l207 lab=tail_ckb}
C {devices/lab_pin.sym} 2380 3250 0 0 {name=l208 lab=ckb_average}
C {devices/lab_pin.sym} 2420 3280 0 1 {name=l209 lab=first_stage}
C {devices/lab_pin.sym} 2420 3250 0 1 {name=l210 lab=vdd}
T {as Nin2} 2470 3300 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 0 3500 0 0 {name=Nmirrorb model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 20 3530 0 1 {name=l211 lab=mirror_source}
C {devices/lab_pin.sym} -20 3500 0 0 {name=l212 lab=mirror}
C {devices/lab_pin.sym} 20 3470 0 1 {name=l213 lab=mirror}
C {devices/lab_pin.sym} 20 3500 0 1 {name=l214 lab=vss}
T {as Nmirror} 70 3550 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 600 3500 0 0 {name=Nmirrorc model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 620 3530 0 1 {name=l215 lab=mirror_source}
C {devices/lab_pin.sym} 580 3500 0 0 {name=l216 lab=mirror}
C {devices/lab_pin.sym} 620 3470 0 1 {name=l217 lab=mirror}
C {devices/lab_pin.sym} 620 3500 0 1 {name=l218 lab=vss}
T {as Nmirror} 670 3550 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 1200 3500 0 0 {name=Nmirrord model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1220 3530 0 1 {name=l219 lab=mirror_source}
C {devices/lab_pin.sym} 1180 3500 0 0 {name=l220 lab=mirror}
C {devices/lab_pin.sym} 1220 3470 0 1 {name=l221 lab=mirror}
C {devices/lab_pin.sym} 1220 3500 0 1 {name=l222 lab=vss}
T {as Nmirror} 1270 3550 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 1800 3500 0 0 {name=Nmirrore model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1820 3530 0 1 {name=l223 lab=mirror_source}
C {devices/lab_pin.sym} 1780 3500 0 0 {name=l224 lab=mirror}
C {devices/lab_pin.sym} 1820 3470 0 1 {name=l225 lab=mirror}
C {devices/lab_pin.sym} 1820 3500 0 1 {name=l226 lab=vss}
T {as Nmirror} 1870 3550 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 2400 3500 0 0 {name=Nmirrorf model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 2420 3530 0 1 {name=l227 lab=mirror_source}
C {devices/lab_pin.sym} 2380 3500 0 0 {name=l228 lab=mirror}
C {devices/lab_pin.sym} 2420 3470 0 1 {name=l229 lab=mirror}
C {devices/lab_pin.sym} 2420 3500 0 1 {name=l230 lab=vss}
T {as Nmirror} 2470 3550 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 0 3750 0 0 {name=Nmirrorg model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 20 3780 0 1 {name=l231 lab=mirror_source}
C {devices/lab_pin.sym} -20 3750 0 0 {name=l232 lab=mirror}
C {devices/lab_pin.sym} 20 3720 0 1 {name=l233 lab=mirror}
C {devices/lab_pin.sym} 20 3750 0 1 {name=l234 lab=vss}
T {as Nmirror} 70 3800 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 600 3750 0 0 {name=Nmirrorh model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 620 3780 0 1 {name=l235 lab=mirror_source}
C {devices/lab_pin.sym} 580 3750 0 0 {name=l236 lab=mirror}
C {devices/lab_pin.sym} 620 3720 0 1 {name=l237 lab=mirror}
C {devices/lab_pin.sym} 620 3750 0 1 {name=l238 lab=vss}
T {as Nmirror} 670 3800 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 1200 3750 0 0 {name=Nmirrori model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1220 3780 0 1 {name=l239 lab=mirror_source}
C {devices/lab_pin.sym} 1180 3750 0 0 {name=l240 lab=mirror}
C {devices/lab_pin.sym} 1220 3720 0 1 {name=l241 lab=mirror}
C {devices/lab_pin.sym} 1220 3750 0 1 {name=l242 lab=vss}
T {as Nmirror} 1270 3800 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 1800 3750 0 0 {name=Nmirrorj model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1820 3780 0 1 {name=l243 lab=mirror_source}
C {devices/lab_pin.sym} 1780 3750 0 0 {name=l244 lab=mirror}
C {devices/lab_pin.sym} 1820 3720 0 1 {name=l245 lab=mirror}
C {devices/lab_pin.sym} 1820 3750 0 1 {name=l246 lab=vss}
T {as Nmirror} 1870 3800 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 2400 3750 0 0 {name=Nmirrork model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 2420 3780 0 1 {name=l247 lab=mirror_source}
C {devices/lab_pin.sym} 2380 3750 0 0 {name=l248 lab=mirror}
C {devices/lab_pin.sym} 2420 3720 0 1 {name=l249 lab=mirror}
C {devices/lab_pin.sym} 2420 3750 0 1 {name=l250 lab=vss}
T {as Nmirror} 2470 3800 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 0 4000 0 0 {name=Nmirrorl model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 20 4030 0 1 {name=l251 lab=mirror_source}
C {devices/lab_pin.sym} -20 4000 0 0 {name=l252 lab=mirror}
C {devices/lab_pin.sym} 20 3970 0 1 {name=l253 lab=mirror}
C {devices/lab_pin.sym} 20 4000 0 1 {name=l254 lab=vss}
T {as Nmirror} 70 4050 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 600 4000 0 0 {name=Nmirrorm model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 620 4030 0 1 {name=l255 lab=mirror_source}
C {devices/lab_pin.sym} 580 4000 0 0 {name=l256 lab=mirror}
C {devices/lab_pin.sym} 620 3970 0 1 {name=l257 lab=mirror}
C {devices/lab_pin.sym} 620 4000 0 1 {name=l258 lab=vss}
T {as Nmirror} 670 4050 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 1200 4000 0 0 {name=Nmirrorn model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1220 4030 0 1 {name=l259 lab=mirror_source}
C {devices/lab_pin.sym} 1180 4000 0 0 {name=l260 lab=mirror}
C {devices/lab_pin.sym} 1220 3970 0 1 {name=l261 lab=mirror}
C {devices/lab_pin.sym} 1220 4000 0 1 {name=l262 lab=vss}
T {as Nmirror} 1270 4050 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 1800 4000 0 0 {name=Nmirroro model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1820 4030 0 1 {name=l263 lab=mirror_source}
C {devices/lab_pin.sym} 1780 4000 0 0 {name=l264 lab=mirror}
C {devices/lab_pin.sym} 1820 3970 0 1 {name=l265 lab=mirror}
C {devices/lab_pin.sym} 1820 4000 0 1 {name=l266 lab=vss}
T {as Nmirror} 1870 4050 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 2400 4000 0 0 {name=Nmirrorp model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 2420 4030 0 1 {name=l267 lab=mirror_source}
C {devices/lab_pin.sym} 2380 4000 0 0 {name=l268 lab=mirror}
C {devices/lab_pin.sym} 2420 3970 0 1 {name=l269 lab=mirror}
C {devices/lab_pin.sym} 2420 4000 0 1 {name=l270 lab=vss}
T {as Nmirror} 2470 4050 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 0 4250 0 0 {name=Nloadb model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 20 4280 0 1 {name=l271 lab=load_source}
C {devices/lab_pin.sym} -20 4250 0 0 {name=l272 lab=mirror}
C {devices/lab_pin.sym} 20 4220 0 1 {name=l273 lab=first_stage}
C {devices/lab_pin.sym} 20 4250 0 1 {name=l274 lab=vss}
T {as Nload} 70 4300 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 600 4250 0 0 {name=Nloadc model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 620 4280 0 1 {name=l275 lab=load_source}
C {devices/lab_pin.sym} 580 4250 0 0 {name=l276 lab=mirror}
C {devices/lab_pin.sym} 620 4220 0 1 {name=l277 lab=first_stage}
C {devices/lab_pin.sym} 620 4250 0 1 {name=l278 lab=vss}
T {as Nload} 670 4300 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 1200 4250 0 0 {name=Nloadd model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1220 4280 0 1 {name=l279 lab=load_source}
C {devices/lab_pin.sym} 1180 4250 0 0 {name=l280 lab=mirror}
C {devices/lab_pin.sym} 1220 4220 0 1 {name=l281 lab=first_stage}
C {devices/lab_pin.sym} 1220 4250 0 1 {name=l282 lab=vss}
T {as Nload} 1270 4300 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 1800 4250 0 0 {name=Nloade model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1820 4280 0 1 {name=l283 lab=load_source}
C {devices/lab_pin.sym} 1780 4250 0 0 {name=l284 lab=mirror}
C {devices/lab_pin.sym} 1820 4220 0 1 {name=l285 lab=first_stage}
C {devices/lab_pin.sym} 1820 4250 0 1 {name=l286 lab=vss}
T {as Nload} 1870 4300 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 2400 4250 0 0 {name=Nloadf model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 2420 4280 0 1 {name=l287 lab=load_source}
C {devices/lab_pin.sym} 2380 4250 0 0 {name=l288 lab=mirror}
C {devices/lab_pin.sym} 2420 4220 0 1 {name=l289 lab=first_stage}
C {devices/lab_pin.sym} 2420 4250 0 1 {name=l290 lab=vss}
T {as Nload} 2470 4300 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 0 4500 0 0 {name=Nloadg model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 20 4530 0 1 {name=l291 lab=load_source}
C {devices/lab_pin.sym} -20 4500 0 0 {name=l292 lab=mirror}
C {devices/lab_pin.sym} 20 4470 0 1 {name=l293 lab=first_stage}
C {devices/lab_pin.sym} 20 4500 0 1 {name=l294 lab=vss}
T {as Nload} 70 4550 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 600 4500 0 0 {name=Nloadh model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 620 4530 0 1 {name=l295 lab=load_source}
C {devices/lab_pin.sym} 580 4500 0 0 {name=l296 lab=mirror}
C {devices/lab_pin.sym} 620 4470 0 1 {name=l297 lab=first_stage}
C {devices/lab_pin.sym} 620 4500 0 1 {name=l298 lab=vss}
T {as Nload} 670 4550 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 1200 4500 0 0 {name=Nloadi model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1220 4530 0 1 {name=l299 lab=load_source}
C {devices/lab_pin.sym} 1180 4500 0 0 {name=l300 lab=mirror}
C {devices/lab_pin.sym} 1220 4470 0 1 {name=l301 lab=first_stage}
C {devices/lab_pin.sym} 1220 4500 0 1 {name=l302 lab=vss}
T {as Nload} 1270 4550 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 1800 4500 0 0 {name=Nloadj model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1820 4530 0 1 {name=l303 lab=load_source}
C {devices/lab_pin.sym} 1780 4500 0 0 {name=l304 lab=mirror}
C {devices/lab_pin.sym} 1820 4470 0 1 {name=l305 lab=first_stage}
C {devices/lab_pin.sym} 1820 4500 0 1 {name=l306 lab=vss}
T {as Nload} 1870 4550 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 2400 4500 0 0 {name=Nloadk model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 2420 4530 0 1 {name=l307 lab=load_source}
C {devices/lab_pin.sym} 2380 4500 0 0 {name=l308 lab=mirror}
C {devices/lab_pin.sym} 2420 4470 0 1 {name=l309 lab=first_stage}
C {devices/lab_pin.sym} 2420 4500 0 1 {name=l310 lab=vss}
T {as Nload} 2470 4550 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 0 4750 0 0 {name=Nloadl model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 20 4780 0 1 {name=l311 lab=load_source}
C {devices/lab_pin.sym} -20 4750 0 0 {name=l312 lab=mirror}
C {devices/lab_pin.sym} 20 4720 0 1 {name=l313 lab=first_stage}
C {devices/lab_pin.sym} 20 4750 0 1 {name=l314 lab=vss}
T {as Nload} 70 4800 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 600 4750 0 0 {name=Nloadm model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 620 4780 0 1 {name=l315 lab=load_source}
C {devices/lab_pin.sym} 580 4750 0 0 {name=l316 lab=mirror}
C {devices/lab_pin.sym} 620 4720 0 1 {name=l317 lab=first_stage}
C {devices/lab_pin.sym} 620 4750 0 1 {name=l318 lab=vss}
T {as Nload} 670 4800 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 1200 4750 0 0 {name=Nloadn model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1220 4780 0 1 {name=l319 lab=load_source}
C {devices/lab_pin.sym} 1180 4750 0 0 {name=l320 lab=mirror}
C {devices/lab_pin.sym} 1220 4720 0 1 {name=l321 lab=first_stage}
C {devices/lab_pin.sym} 1220 4750 0 1 {name=l322 lab=vss}
T {as Nload} 1270 4800 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 1800 4750 0 0 {name=Nloado model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1820 4780 0 1 {name=l323 lab=load_source}
C {devices/lab_pin.sym} 1780 4750 0 0 {name=l324 lab=mirror}
C {devices/lab_pin.sym} 1820 4720 0 1 {name=l325 lab=first_stage}
C {devices/lab_pin.sym} 1820 4750 0 1 {name=l326 lab=vss}
T {as Nload} 1870 4800 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 2400 4750 0 0 {name=Nloadp model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 2420 4780 0 1 {name=l327 lab=load_source}
C {devices/lab_pin.sym} 2380 4750 0 0 {name=l328 lab=mirror}
C {devices/lab_pin.sym} 2420 4720 0 1 {name=l329 lab=first_stage}
C {devices/lab_pin.sym} 2420 4750 0 1 {name=l330 lab=vss}
T {as Nload} 2470 4800 0 0 0.2 0.2 {}
C {devices/res.sym} 0 5000 0 0 {name=Rdegen_ck value="\{20e3*res_scale\}"}
C {devices/lab_pin.sym} 0 4970 0 1 {name=l331 lab=tail}
C {devices/lab_pin.sym} 0 5030 0 1 {name=l332 lab=tail_ck}
T {20 kohm: brings the sixteen-fold pair's transconductance back to that of one device pair, so the loop keeps its crossover and settles without ringing} 70 5050 0 0 0.2 0.2 {}
C {devices/res.sym} 600 5000 0 0 {name=Rdegen_ckb value="\{20e3*res_scale\}"}
C {devices/lab_pin.sym} 600 4970 0 1 {name=l333 lab=tail}
C {devices/lab_pin.sym} 600 5030 0 1 {name=l334 lab=tail_ckb}
T {matched to Rdegen_ck} 670 5050 0 0 0.2 0.2 {}
C {devices/res.sym} 1200 5000 0 0 {name=Rdegen_mirror value="\{40e3*res_scale\}"}
C {devices/lab_pin.sym} 1200 4970 0 1 {name=l335 lab=mirror_source}
C {devices/lab_pin.sym} 1200 5030 0 1 {name=l336 lab=vss}
T {40 kohm: cuts the mirror's transconductance, so its threshold mismatch moves the first stage's current less, and lifts mirror to where Nsecond's four fins balance} 1270 5050 0 0 0.2 0.2 {}
C {devices/res.sym} 1800 5000 0 0 {name=Rdegen_load value="\{40e3*res_scale\}"}
C {devices/lab_pin.sym} 1800 4970 0 1 {name=l337 lab=load_source}
C {devices/lab_pin.sym} 1800 5030 0 1 {name=l338 lab=vss}
T {matched to Rdegen_mirror} 1870 5050 0 0 0.2 0.2 {}
