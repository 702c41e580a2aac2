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
C {devices/lab_pin.sym} 620 470 0 1 {name=l19 lab=tail}
C {devices/lab_pin.sym} 580 500 0 0 {name=l20 lab=ck_average}
C {devices/lab_pin.sym} 620 530 0 1 {name=l21 lab=mirror}
C {devices/lab_pin.sym} 620 500 0 1 {name=l22 lab=vdd}
T {slvt: the pair works at the clock's mean, half the supply, at 0.665 V} 670 550 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 1200 500 0 0 {name=Nin2 model=pmos_slvt nfin=2}
C {devices/lab_pin.sym} 1220 470 0 1 {name=l23 lab=tail}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l24 lab=ckb_average}
C {devices/lab_pin.sym} 1220 530 0 1 {name=l25 lab=first_stage}
C {devices/lab_pin.sym} 1220 500 0 1 {name=l26 lab=vdd}
T {nfin=2: same as Nin1, so the averages match at zero offset} 1270 550 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 1800 500 0 0 {name=Nmirror model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1820 470 0 1 {name=l27 lab=mirror}
C {devices/lab_pin.sym} 1780 500 0 0 {name=l28 lab=mirror}
C {devices/lab_pin.sym} 1820 530 0 1 {name=l29 lab=vss}
C {devices/lab_pin.sym} 1820 500 0 1 {name=l30 lab=vss}
T {nfin=1: mirror load, smallest} 1870 550 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 0 750 0 0 {name=Nload model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 20 720 0 1 {name=l31 lab=first_stage}
C {devices/lab_pin.sym} -20 750 0 0 {name=l32 lab=mirror}
C {devices/lab_pin.sym} 20 780 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 20 750 0 1 {name=l34 lab=vss}
T {nfin=1: as Nmirror, so first_stage sits at the mirror's voltage in balance} 70 800 0 0 0.2 0.2 {}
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
T {nfin=4: four copies of Nmirror at four times its current, so first_stage sits at the mirror's voltage at any control} 70 1550 0 0 0.2 0.2 {}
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
