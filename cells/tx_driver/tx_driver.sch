v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -100 0 0 {name=p1 lab=up}
C {devices/ipin.sym} -300 -60 0 0 {name=p2 lab=down}
C {devices/iopin.sym} -300 -20 0 0 {name=p3 lab=pad}
C {devices/iopin.sym} -300 20 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -300 60 0 0 {name=p5 lab=vss}
C {symbols/nfet.sym} 0 -60 0 0 {name=N1 model=nmos_slvt nfin=520}
T {slvt nfin=520: 269 mV at the RX pad and 29 ohm source at ss through the channel} 70 -80 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l1 lab=up}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l4 lab=pad}
C {symbols/nfet.sym} 0 60 0 0 {name=N2 model=nmos_slvt nfin=200}
T {slvt nfin=200: 36 ohm low-state source at ss, close to the follower's} 70 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -20 60 0 0 {name=l5 lab=down}
C {devices/lab_pin.sym} 20 30 0 1 {name=l6 lab=pad}
C {devices/lab_pin.sym} 20 60 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 90 0 1 {name=l8 lab=vss}
