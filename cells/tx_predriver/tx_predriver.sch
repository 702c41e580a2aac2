v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -100 0 0 {name=p1 lab=in}
C {devices/ipin.sym} -300 -60 0 0 {name=p2 lab=inb}
C {devices/opin.sym} -300 -20 0 0 {name=p3 lab=up}
C {devices/opin.sym} -300 20 0 0 {name=p4 lab=down}
C {devices/iopin.sym} -300 60 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 100 0 0 {name=p6 lab=vss}
T {up chain} 0 -330 0 0 0.3 0.3 {}
C {symbols/pfet.sym} 0 -260 0 0 {name=N1 model=pmos_slvt nfin=4}
C {symbols/nfet.sym} 0 -140 0 0 {name=N2 model=nmos_lvt nfin=4}
T {slvt nfin=4 over lvt nfin=4: threshold 0.35 to 0.38 V, below the input mid, so up rises early; output at vdd with in at 0.235 V} 70 -280 0 0 0.2 0.2 {}
T {lvt nfin=4: fast pull-down for an early rise of up; 0.6 fF at in with N1} 70 -150 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -20 -260 0 0 {name=l1 lab=in}
C {devices/lab_pin.sym} -20 -140 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 -290 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 -260 0 1 {name=l4 lab=vdd}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l5 lab=up_mid}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l6 lab=up_mid}
C {devices/lab_pin.sym} 20 -140 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l8 lab=vss}
C {symbols/pfet.sym} 400 -260 0 0 {name=N3 model=pmos_lvt nfin=19}
C {symbols/nfet.sym} 400 -140 0 0 {name=N4 model=nmos_lvt nfin=20}
T {nfin=19: 14 ps rise into the follower's 520 fins at tt} 470 -280 0 0 0.2 0.2 {}
T {nfin=20: ratio to N3 sets the skew that makes 1010 and 0101 cross together at tt} 470 -150 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 380 -260 0 0 {name=l9 lab=up_mid}
C {devices/lab_pin.sym} 380 -140 0 0 {name=l10 lab=up_mid}
C {devices/lab_pin.sym} 420 -290 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 420 -260 0 1 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l13 lab=up}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l14 lab=up}
C {devices/lab_pin.sym} 420 -140 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 420 -110 0 1 {name=l16 lab=vss}
T {down chain} 0 70 0 0 0.3 0.3 {}
C {symbols/pfet.sym} 0 140 0 0 {name=N5 model=pmos_slvt nfin=6}
C {symbols/nfet.sym} 0 260 0 0 {name=N6 model=nmos_lvt nfin=3}
T {slvt nfin=6 over lvt nfin=3: threshold 0.39 V at ss, below mid-swing, where the selector's single-ended eye is wider} 70 120 0 0 0.2 0.2 {}
T {lvt nfin=3: a threshold near 0.35 V widened the eye further but raised the even/odd distortion at the driver} 70 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -20 140 0 0 {name=l17 lab=inb}
C {devices/lab_pin.sym} -20 260 0 0 {name=l18 lab=inb}
C {devices/lab_pin.sym} 20 110 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 20 140 0 1 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 20 170 0 1 {name=l21 lab=down_mid}
C {devices/lab_pin.sym} 20 230 0 1 {name=l22 lab=down_mid}
C {devices/lab_pin.sym} 20 260 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 20 290 0 1 {name=l24 lab=vss}
C {symbols/pfet.sym} 400 140 0 0 {name=N7 model=pmos_lvt nfin=10}
C {symbols/nfet.sym} 400 260 0 0 {name=N8 model=nmos_lvt nfin=16}
T {nfin=10: later rise into the pull-down's 200 fins, so the pull-down turns on after the pull-up has let go, as before the threshold moved} 470 120 0 0 0.2 0.2 {}
T {nfin=16: fast fall, so the pull-down lets go before the pull-up turns on} 470 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 380 140 0 0 {name=l25 lab=down_mid}
C {devices/lab_pin.sym} 380 260 0 0 {name=l26 lab=down_mid}
C {devices/lab_pin.sym} 420 110 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 420 140 0 1 {name=l28 lab=vdd}
C {devices/lab_pin.sym} 420 170 0 1 {name=l29 lab=down}
C {devices/lab_pin.sym} 420 230 0 1 {name=l30 lab=down}
C {devices/lab_pin.sym} 420 260 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 420 290 0 1 {name=l32 lab=vss}
