v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -900 -400 0 0 {name=p1 lab=d0}
C {devices/ipin.sym} -900 -360 0 0 {name=p2 lab=d0b}
C {devices/ipin.sym} -900 -320 0 0 {name=p3 lab=d1}
C {devices/ipin.sym} -900 -280 0 0 {name=p4 lab=d1b}
C {devices/ipin.sym} -900 -240 0 0 {name=p5 lab=ck}
C {devices/ipin.sym} -900 -200 0 0 {name=p6 lab=ckb}
C {devices/opin.sym} -900 -160 0 0 {name=p7 lab=out}
C {devices/opin.sym} -900 -120 0 0 {name=p8 lab=outb}
C {devices/iopin.sym} -900 -80 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -900 -40 0 0 {name=p10 lab=vss}
C {devices/res.sym} -500 -300 0 0 {name=R1 value="\{600*res_scale\}"}
C {devices/lab_pin.sym} -500 -330 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -500 -270 0 1 {name=l2 lab=out}
T {600 ohm: swing 0.43 V at ss and 0.48 V at tt with the 0.8 mA branch, output pole near 2 ps} -470 -310 0 0 0.2 0.2 {}
C {devices/res.sym} -300 -300 0 0 {name=R2 value="\{600*res_scale\}"}
C {devices/lab_pin.sym} -300 -330 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} -300 -270 0 1 {name=l4 lab=outb}
T {600 ohm: swing 0.43 V at ss and 0.48 V at tt with the 0.8 mA branch, output pole near 2 ps} -270 -310 0 0 0.2 0.2 {}
C {symbols/nfet.sym} -520 -160 0 0 {name=N1 model=nmos_slvt nfin=56}
C {devices/lab_pin.sym} -500 -190 0 1 {name=l5 lab=outb}
C {devices/lab_pin.sym} -540 -160 0 0 {name=l6 lab=d0}
C {devices/lab_pin.sym} -500 -130 0 1 {name=l7 lab=cs0}
C {devices/lab_pin.sym} -500 -160 0 1 {name=l8 lab=vss}
T {nfin=56 slvt: passes the 0.8 mA branch with about 0.1 V drop, so the low level stays near 0.2 V} -450 -200 0 0 0.2 0.2 {}
C {symbols/nfet.sym} -320 -160 0 0 {name=N2 model=nmos_slvt nfin=56}
C {devices/lab_pin.sym} -300 -190 0 1 {name=l9 lab=out}
C {devices/lab_pin.sym} -340 -160 0 0 {name=l10 lab=d0b}
C {devices/lab_pin.sym} -300 -130 0 1 {name=l11 lab=cs0}
C {devices/lab_pin.sym} -300 -160 0 1 {name=l12 lab=vss}
T {nfin=56 slvt: passes the 0.8 mA branch with about 0.1 V drop, so the low level stays near 0.2 V} -250 -200 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 80 -160 0 0 {name=N3 model=nmos_slvt nfin=56}
C {devices/lab_pin.sym} 100 -190 0 1 {name=l13 lab=outb}
C {devices/lab_pin.sym} 60 -160 0 0 {name=l14 lab=d1}
C {devices/lab_pin.sym} 100 -130 0 1 {name=l15 lab=cs1}
C {devices/lab_pin.sym} 100 -160 0 1 {name=l16 lab=vss}
T {nfin=56 slvt: passes the 0.8 mA branch with about 0.1 V drop, so the low level stays near 0.2 V} 150 -200 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 280 -160 0 0 {name=N4 model=nmos_slvt nfin=56}
C {devices/lab_pin.sym} 300 -190 0 1 {name=l17 lab=out}
C {devices/lab_pin.sym} 260 -160 0 0 {name=l18 lab=d1b}
C {devices/lab_pin.sym} 300 -130 0 1 {name=l19 lab=cs1}
C {devices/lab_pin.sym} 300 -160 0 1 {name=l20 lab=vss}
T {nfin=56 slvt: passes the 0.8 mA branch with about 0.1 V drop, so the low level stays near 0.2 V} 350 -200 0 0 0.2 0.2 {}
C {devices/ind.sym} -400 -20 0 0 {name=L1 value="\{116p*ind_scale\}"}
C {devices/lab_pin.sym} -400 -50 0 1 {name=l21 lab=cs0}
C {devices/lab_pin.sym} -400 10 0 1 {name=l22 lab=mid0}
T {116 pH: at the tt branch operating point ro = 155 ohm and C = 9.6 fF, so w1 = 1/(ro C) = 0.67 Trad/s; L resonates with C/2 at 2 w1, L = ro^2 C/2} -370 -30 0 0 0.2 0.2 {}
C {devices/res.sym} -400 80 0 0 {name=R3 value="\{0.583*ind_scale\}"}
C {devices/lab_pin.sym} -400 50 0 1 {name=l23 lab=mid0}
C {devices/lab_pin.sym} -400 110 0 1 {name=l24 lab=ckd0}
T {Q of 10 at 8 GHz: 2 pi 8 GHz L / 10; follows ind_scale, so Q stays 10 at every corner} -370 70 0 0 0.2 0.2 {}
C {devices/ind.sym} 200 -20 0 0 {name=L2 value="\{116p*ind_scale\}"}
C {devices/lab_pin.sym} 200 -50 0 1 {name=l25 lab=cs1}
C {devices/lab_pin.sym} 200 10 0 1 {name=l26 lab=mid1}
T {116 pH: at the tt branch operating point ro = 155 ohm and C = 9.6 fF, so w1 = 1/(ro C) = 0.67 Trad/s; L resonates with C/2 at 2 w1, L = ro^2 C/2} 230 -30 0 0 0.2 0.2 {}
C {devices/res.sym} 200 80 0 0 {name=R4 value="\{0.583*ind_scale\}"}
C {devices/lab_pin.sym} 200 50 0 1 {name=l27 lab=mid1}
C {devices/lab_pin.sym} 200 110 0 1 {name=l28 lab=ckd1}
T {Q of 10 at 8 GHz: 2 pi 8 GHz L / 10; follows ind_scale, so Q stays 10 at every corner} 230 70 0 0 0.2 0.2 {}
C {symbols/nfet.sym} -420 220 0 0 {name=N5 model=nmos_lvt nfin=40}
C {devices/lab_pin.sym} -400 190 0 1 {name=l29 lab=ckd0}
C {devices/lab_pin.sym} -440 220 0 0 {name=l30 lab=bias0}
C {devices/lab_pin.sym} -400 250 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} -400 220 0 1 {name=l32 lab=vss}
T {nfin=40 lvt: no tail; a triode switch at the 0.83 V coupled gate peak, off below 0.3 V} -350 180 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 180 220 0 0 {name=N6 model=nmos_lvt nfin=40}
C {devices/lab_pin.sym} 200 190 0 1 {name=l33 lab=ckd1}
C {devices/lab_pin.sym} 160 220 0 0 {name=l34 lab=bias1}
C {devices/lab_pin.sym} 200 250 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 200 220 0 1 {name=l36 lab=vss}
T {nfin=40 lvt: no tail; a triode switch at the 0.83 V coupled gate peak, off below 0.3 V} 250 180 0 0 0.2 0.2 {}
C {devices/capa.sym} -700 220 0 0 {name=C1 value="\{14f*cap_scale\}"}
C {devices/lab_pin.sym} -700 190 0 1 {name=l37 lab=ck_buf}
C {devices/lab_pin.sym} -700 250 0 1 {name=l38 lab=bias0}
T {14 fF: 5 times the 2.7 fF gate, so 0.58 V of the 0.7 V clock reaches the gate} -670 210 0 0 0.2 0.2 {}
C {devices/res.sym} -600 380 0 0 {name=R5 value="\{25.9k*res_scale\}"}
C {devices/lab_pin.sym} -600 350 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} -600 410 0 1 {name=l40 lab=bias0}
T {25.9k over 87.5k: gate rests at 0.77 vdd, 20k source, 0.33 ns with Cc and the gate} -570 370 0 0 0.2 0.2 {}
C {devices/res.sym} -600 480 0 0 {name=R6 value="\{87.5k*res_scale\}"}
C {devices/lab_pin.sym} -600 450 0 1 {name=l41 lab=bias0}
C {devices/lab_pin.sym} -600 510 0 1 {name=l42 lab=vss}
T {87.5k: sets the rest level with the upper resistor} -570 470 0 0 0.2 0.2 {}
C {devices/capa.sym} -100 220 0 0 {name=C2 value="\{14f*cap_scale\}"}
C {devices/lab_pin.sym} -100 190 0 1 {name=l43 lab=ckb_buf}
C {devices/lab_pin.sym} -100 250 0 1 {name=l44 lab=bias1}
T {14 fF: 5 times the 2.7 fF gate, so 0.58 V of the 0.7 V clock reaches the gate} -70 210 0 0 0.2 0.2 {}
C {devices/res.sym} 0 380 0 0 {name=R7 value="\{25.9k*res_scale\}"}
C {devices/lab_pin.sym} 0 350 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 0 410 0 1 {name=l46 lab=bias1}
T {25.9k over 87.5k: gate rests at 0.77 vdd, 20k source, 0.33 ns with Cc and the gate} 30 370 0 0 0.2 0.2 {}
C {devices/res.sym} 0 480 0 0 {name=R8 value="\{87.5k*res_scale\}"}
C {devices/lab_pin.sym} 0 450 0 1 {name=l47 lab=bias1}
C {devices/lab_pin.sym} 0 510 0 1 {name=l48 lab=vss}
T {87.5k: sets the rest level with the upper resistor} 30 470 0 0 0.2 0.2 {}
C {symbols/pfet.sym} -1300 220 0 0 {name=N9 model=pmos_lvt nfin=3}
C {devices/lab_pin.sym} -1280 250 0 1 {name=l49 lab=ck_mid}
C {devices/lab_pin.sym} -1280 190 0 1 {name=l50 lab=vdd}
C {devices/lab_pin.sym} -1320 220 0 0 {name=l51 lab=ck}
C {devices/lab_pin.sym} -1280 220 0 1 {name=l52 lab=vdd}
T {nfin=3: first buffer stage, light load on the CK pin} -1230 180 0 0 0.2 0.2 {}
C {symbols/nfet.sym} -1300 320 0 0 {name=N10 model=nmos_lvt nfin=3}
C {devices/lab_pin.sym} -1280 290 0 1 {name=l53 lab=ck_mid}
C {devices/lab_pin.sym} -1320 320 0 0 {name=l54 lab=ck}
C {devices/lab_pin.sym} -1280 350 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} -1280 320 0 1 {name=l56 lab=vss}
T {nfin=3: first buffer stage, light load on the CK pin} -1230 280 0 0 0.2 0.2 {}
C {symbols/pfet.sym} -1000 220 0 0 {name=N11 model=pmos_lvt nfin=8}
C {devices/lab_pin.sym} -980 250 0 1 {name=l57 lab=ck_buf}
C {devices/lab_pin.sym} -980 190 0 1 {name=l58 lab=vdd}
C {devices/lab_pin.sym} -1020 220 0 0 {name=l59 lab=ck_mid}
C {devices/lab_pin.sym} -980 220 0 1 {name=l60 lab=vdd}
T {nfin=8: drives the coupling capacitor, so the switch gate slews about three times faster than the lane clock} -930 180 0 0 0.2 0.2 {}
C {symbols/nfet.sym} -1000 320 0 0 {name=N12 model=nmos_lvt nfin=8}
C {devices/lab_pin.sym} -980 290 0 1 {name=l61 lab=ck_buf}
C {devices/lab_pin.sym} -1020 320 0 0 {name=l62 lab=ck_mid}
C {devices/lab_pin.sym} -980 350 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} -980 320 0 1 {name=l64 lab=vss}
T {nfin=8: drives the coupling capacitor, so the switch gate slews about three times faster than the lane clock} -930 280 0 0 0.2 0.2 {}
C {symbols/pfet.sym} -1300 520 0 0 {name=N13 model=pmos_lvt nfin=3}
C {devices/lab_pin.sym} -1280 550 0 1 {name=l65 lab=ckb_mid}
C {devices/lab_pin.sym} -1280 490 0 1 {name=l66 lab=vdd}
C {devices/lab_pin.sym} -1320 520 0 0 {name=l67 lab=ckb}
C {devices/lab_pin.sym} -1280 520 0 1 {name=l68 lab=vdd}
T {nfin=3: first buffer stage, light load on the CK pin} -1230 480 0 0 0.2 0.2 {}
C {symbols/nfet.sym} -1300 620 0 0 {name=N14 model=nmos_lvt nfin=3}
C {devices/lab_pin.sym} -1280 590 0 1 {name=l69 lab=ckb_mid}
C {devices/lab_pin.sym} -1320 620 0 0 {name=l70 lab=ckb}
C {devices/lab_pin.sym} -1280 650 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} -1280 620 0 1 {name=l72 lab=vss}
T {nfin=3: first buffer stage, light load on the CK pin} -1230 580 0 0 0.2 0.2 {}
C {symbols/pfet.sym} -1000 520 0 0 {name=N15 model=pmos_lvt nfin=8}
C {devices/lab_pin.sym} -980 550 0 1 {name=l73 lab=ckb_buf}
C {devices/lab_pin.sym} -980 490 0 1 {name=l74 lab=vdd}
C {devices/lab_pin.sym} -1020 520 0 0 {name=l75 lab=ckb_mid}
C {devices/lab_pin.sym} -980 520 0 1 {name=l76 lab=vdd}
T {nfin=8: drives the coupling capacitor, so the switch gate slews about three times faster than the lane clock} -930 480 0 0 0.2 0.2 {}
C {symbols/nfet.sym} -1000 620 0 0 {name=N16 model=nmos_lvt nfin=8}
C {devices/lab_pin.sym} -980 590 0 1 {name=l77 lab=ckb_buf}
C {devices/lab_pin.sym} -1020 620 0 0 {name=l78 lab=ckb_mid}
C {devices/lab_pin.sym} -980 650 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} -980 620 0 1 {name=l80 lab=vss}
T {nfin=8: drives the coupling capacitor, so the switch gate slews about three times faster than the lane clock} -930 580 0 0 0.2 0.2 {}
