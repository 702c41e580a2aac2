tx_selector transient with PRBS7 at 16 Gb/s

* supplies, the selector on its own
vselector vdd_selector 0 {vdd}
vbench vdd 0 {vdd}

* clock inverters from pulse sources, ck low and ckb high until 0.2 ns
vckin ckin 0 pulse({vdd} 0 194p 12p 12p 50.5p 125p)
vckbin ckbin 0 pulse(0 {vdd} 194p 12p 12p 50.5p 125p)
Nckp ck ckin vdd vdd pmos_lvt l=21n nfin=4
Nckn ck ckin 0 0 nmos_lvt l=21n nfin=4
Nckbp ckb ckbin vdd vdd pmos_lvt l=21n nfin=4
Nckbn ckb ckbin 0 0 nmos_lvt l=21n nfin=4

* PRBS7 data behind 200 ohm
.include $ROOT/benches/tx_selector/prbs7_sources.inc
rd0 d0s d0 {200*res_scale}
rd0b d0bs d0b {200*res_scale}
rd1 d1s d1 {200*res_scale}
rd1b d1bs d1b {200*res_scale}

x1 d0 d0b d1 d1b ck ckb out outb vdd_selector 0 tx_selector

* pre-driver estimate, two inverters on each output
Noutp1 out1 out vdd vdd pmos_lvt l=21n nfin=4
Noutn1 out1 out 0 0 nmos_lvt l=21n nfin=4
Noutp2 out2 out1 vdd vdd pmos_lvt l=21n nfin=4
Noutn2 out2 out1 0 0 nmos_lvt l=21n nfin=4
Noutbp1 outb1 outb vdd vdd pmos_lvt l=21n nfin=4
Noutbn1 outb1 outb 0 0 nmos_lvt l=21n nfin=4
Noutbp2 outb2 outb1 vdd vdd pmos_lvt l=21n nfin=4
Noutbn2 outb2 outb1 0 0 nmos_lvt l=21n nfin=4

* start from balanced outputs, which avoids a singular first iteration at ff
.nodeset v(out)=0.45 v(outb)=0.45
.tran 0.5p 11.2n 0 0.5p

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata tx_selector_tran.txt v(out) v(outb) v(ck) v(ckb) v(x1.bias0) v(x1.bias1) l.x1.l1#branch l.x1.l2#branch i(vselector) v(vdd_selector)
shell python3 $ROOT/benches/tx_selector/measure.py tx_selector_tran.txt
quit
.endc
.end
