* tx_clocking

.subckt tx_clocking clock_in reset ck ckb clock_4g clock_4gb clock_2g clock_2gb clock_1g vdd vss

* buffer the 8 GHz clock onto the lane spine
xbuffer clock_in ck ckb vdd vss tx_clock_buffer

* divide freely to 4, 2 and 1 GHz
* The TX dividers never slip, so slip is tied low and reset only sets the start phase. The first divider takes
* the clock ahead of the 8 GHz buffer, so the divided clocks' own buffers and spines take the place of that
* buffer's delay and the 4:2 outputs stay inside the retimer's window at every corner.
xdivide4 clock_in reset vss divided_4g divided_4gb vdd vss clock_divider
xdivide2 divided_4g reset vss divided_2g divided_2gb vdd vss clock_divider
xdivide1 divided_2g reset vss clock_1g clock_1gb vdd vss clock_divider

* buffer the 4 and 2 GHz clocks onto their spines
xtree_4g divided_4g divided_4gb clock_4g clock_4gb vdd vss tx_divided_clock_buffer
xtree_2g divided_2g divided_2gb clock_2g clock_2gb vdd vss tx_divided_clock_buffer

.ends

* divided clock buffer, four inverters a side
.subckt tx_divided_clock_buffer in inb out outb vdd vss
* nfin=2: the divider's output inverter sees less than its next divider's clock input
Nt1p true_1 in vdd vdd pmos_slvt l=21n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=1.6e-07 pdej=1.6e-07
Nt1n true_1 in vss vss nmos_lvt l=21n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=1.6e-07 pdej=1.6e-07
Nc1p comp_1 inb vdd vdd pmos_slvt l=21n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=1.6e-07 pdej=1.6e-07
Nc1n comp_1 inb vss vss nmos_lvt l=21n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=1.6e-07 pdej=1.6e-07
* nfin=10: fanout of 5
Nt2p true_2 true_1 vdd vdd pmos_slvt l=21n nfin=10 asej=1.08e-14 adej=1.08e-14 psej=8e-07 pdej=8e-07
Nt2n true_2 true_1 vss vss nmos_lvt l=21n nfin=10 asej=1.08e-14 adej=1.08e-14 psej=8e-07 pdej=8e-07
Nc2p comp_2 comp_1 vdd vdd pmos_slvt l=21n nfin=10 asej=1.08e-14 adej=1.08e-14 psej=8e-07 pdej=8e-07
Nc2n comp_2 comp_1 vss vss nmos_lvt l=21n nfin=10 asej=1.08e-14 adej=1.08e-14 psej=8e-07 pdej=8e-07
* nfin=48: fanout of 5 with the cross-coupled pair
Nt3p true_3 true_2 vdd vdd pmos_slvt l=21n nfin=48 asej=5.184e-14 adej=5.184e-14 psej=3.84e-06 pdej=3.84e-06
Nt3n true_3 true_2 vss vss nmos_lvt l=21n nfin=48 asej=5.184e-14 adej=5.184e-14 psej=3.84e-06 pdej=3.84e-06
Nc3p comp_3 comp_2 vdd vdd pmos_slvt l=21n nfin=48 asej=5.184e-14 adej=5.184e-14 psej=3.84e-06 pdej=3.84e-06
Nc3n comp_3 comp_2 vss vss nmos_lvt l=21n nfin=48 asej=5.184e-14 adej=5.184e-14 psej=3.84e-06 pdej=3.84e-06
* nfin=12: a quarter of the stage, pulls the pair's crossings together against the divider's out to outb skew
Nx3tp comp_3 true_3 vdd vdd pmos_slvt l=21n nfin=12 asej=1.296e-14 adej=1.296e-14 psej=9.6e-07 pdej=9.6e-07
Nx3tn comp_3 true_3 vss vss nmos_lvt l=21n nfin=12 asej=1.296e-14 adej=1.296e-14 psej=9.6e-07 pdej=9.6e-07
Nx3cp true_3 comp_3 vdd vdd pmos_slvt l=21n nfin=12 asej=1.296e-14 adej=1.296e-14 psej=9.6e-07 pdej=9.6e-07
Nx3cn true_3 comp_3 vss vss nmos_lvt l=21n nfin=12 asej=1.296e-14 adej=1.296e-14 psej=9.6e-07 pdej=9.6e-07
* nfin=384: the spine root with 330 to 360 fF on each net at tt and 630 to 660 fF with doubled wire loads.
* At nfin=160 the far lane's edges took 50 ps from 20 to 80 % at ss and the 4 GHz clock fell 17 mV short of the rail.
Nt4p out true_3 vdd vdd pmos_slvt l=21n nfin=384 asej=4.147e-13 adej=4.147e-13 psej=3.072e-05 pdej=3.072e-05
Nt4n out true_3 vss vss nmos_lvt l=21n nfin=384 asej=4.147e-13 adej=4.147e-13 psej=3.072e-05 pdej=3.072e-05
Nc4p outb comp_3 vdd vdd pmos_slvt l=21n nfin=384 asej=4.147e-13 adej=4.147e-13 psej=3.072e-05 pdej=3.072e-05
Nc4n outb comp_3 vss vss nmos_lvt l=21n nfin=384 asej=4.147e-13 adej=4.147e-13 psej=3.072e-05 pdej=3.072e-05
Cwire_in in vss {0.15f*wire_scale}
Cwire_inb inb vss {0.15f*wire_scale}
Cwire_true_1 true_1 vss {0.15f*wire_scale}
Cwire_comp_1 comp_1 vss {0.15f*wire_scale}
Cwire_true_2 true_2 vss {0.15f*wire_scale}
Cwire_comp_2 comp_2 vss {0.15f*wire_scale}
Cwire_true_3 true_3 vss {0.15f*wire_scale}
Cwire_comp_3 comp_3 vss {0.15f*wire_scale}
Cwire_out out vss {0.15f*wire_scale}
Cwire_outb outb vss {0.15f*wire_scale}
.ends tx_divided_clock_buffer
