v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -100 0 0 {name=p1 lab=pad}
C {devices/iopin.sym} -300 -60 0 0 {name=p2 lab=vdd}
C {devices/iopin.sym} -300 -20 0 0 {name=p3 lab=vss}
C {devices/res.sym} 100 100 0 0 {name=R1 value="\{50*res_scale\}"}
C {devices/lab_pin.sym} 100 70 0 1 {name=l1 lab=pad}
C {devices/lab_pin.sym} 100 130 0 1 {name=l2 lab=vss}
T {50 ohm: matches the channel, to ground} 140 60 0 0 0.2 0.2 {}
