* tx_selector clock bias, two unequal dividers

.subckt tx_selector d0 d0b d1 d1b ck ckb out outb vdd vss
R1 vdd out {600*res_scale} m=1
R2 vdd outb {600*res_scale} m=1
N5 ckd0 bias0 vss vss nmos_lvt l=21n nfin=40
N6 ckd1 bias1 vss vss nmos_lvt l=21n nfin=40
C1 ck_buf bias0 {14f*cap_scale} m=1
R5 vdd bias0 {25k*res_scale} m=1
R6 bias0 vss {75k*res_scale} m=1
C2 ckb_buf bias1 {14f*cap_scale} m=1
R7 vdd bias1
+ {60k*res_scale} m=1
R8 bias1 vss {40k*res_scale} m=1
Cwire_bias0 bias0 vss {0.15f*wire_scale}
Cwire_bias1 bias1 vss {0.15f*wire_scale}
.ends tx_selector
