tx_selector peaking inductor from the clock-branch operating point

vselector vdd_selector 0 {vdd}

* d0 branch selected and steering to outb, with a differential AC input for the bandwidth
vd0 d0_source 0 dc {vdd} ac 0.5
rd0 d0_source d0 {200*res_scale}
vd0b d0b_source 0 dc 0 ac 0.5 180
rd0b d0b_source d0b {200*res_scale}
rd1 vdd_selector d1 {200*res_scale}
rd1b d1b 0 {200*res_scale}
vck ck 0 {vdd/2}
vckb ckb 0 {vdd/2}
x1 d0 d0b d1 d1b ck ckb out outb vdd_selector 0 tx_selector

* pre-driver estimate on each output
Noutp out1 out vdd_selector vdd_selector pmos_lvt l=21n nfin=4
Noutn out1 out 0 0 nmos_lvt l=21n nfin=4
Noutbp outb1 outb vdd_selector vdd_selector pmos_lvt l=21n nfin=4
Noutbn outb1 outb 0 0 nmos_lvt l=21n nfin=4

* start near the expected levels, which avoids a singular first iteration
.nodeset v(out)=0.7 v(outb)=0.2 v(out1)=0 v(outb1)=0.7

.control
* bias network time constant at the resting gate voltage
op
let rbias = 1/(1/@r.x1.r7[resistance] + 1/@r.x1.r8[resistance])
let cbias = @c.x1.c2[capacitance] + @n.x1.n6[cgg] + @c.x1.cwire_bias1[capacitance]
let tau = rbias*cbias
echo "bias_gate_v = $&v(x1.bias1)"
let tau_ns = tau*1e9
echo "bias_time_constant_ns = $&tau_ns"

* input capacitance each data and clock pin presents
let cdata = 1e15*(@n.x1.n1[cgg] + @c.x1.cwire_d0[capacitance])
let cdata_off = 1e15*(@n.x1.n2[cgg] + @c.x1.cwire_d0b[capacitance])
let cclock = 1e15*(@n.x1.n13[cgg] + @n.x1.n14[cgg] + @c.x1.cwire_ckb[capacitance])
echo "input_data_on_ff = $&cdata"
echo "input_data_off_ff = $&cdata_off"
echo "input_clock_ff = $&cclock" 

* open the lower divider resistor to put the ck gate at vdd, the nearest static
* point to its coupled peak of about vdd + 0.13 V
alter r.x1.r6 = 1e12
op
let ro = 1/@n.x1.n5[gds]
let cnode = @n.x1.n5[cdd] + @n.x1.n1[css] + @n.x1.n2[css] + @c.x1.cwire_cs0[capacitance] + @c.x1.cwire_mid0[capacitance] + @c.x1.cwire_ckd0[capacitance]
let w1 = 1/(ro*cnode)
let lpeak = ro*ro*cnode/2
echo "peaking_gate_v = $&v(x1.bias0)"
let branch_ma = @n.x1.n5[ids]*1e3
echo "peaking_branch_ma = $&branch_ma"
echo "peaking_ro_ohm = $&ro"
let c_ff = cnode*1e15
echo "peaking_c_ff = $&c_ff"
let w1_grad = w1*1e-9
echo "peaking_w1_grad_s = $&w1_grad"
let l_ph = lpeak*1e12
echo "peaking_l_ph = $&l_ph"
let drawn_ph = @l.x1.l1[inductance]*1e12
echo "peaking_l_drawn_ph = $&drawn_ph"
let ratio = drawn_ph/l_ph
echo "peaking_l_ratio = $&ratio"

* Balance the d0 pair at the data crossing level, half the supply, because a fully steered pair
* has no differential gain. The clock switch stays on at vdd as above.
let half = v(vdd_selector)/2
alter vd0 dc = $&half
alter vd0b dc = $&half
ac dec 100 100meg 1t
let gain_db = db(v(out) - v(outb))
let low_db = gain_db[0]
let corner_db = low_db - 3
meas ac bandwidth_hz when gain_db=corner_db fall=last
meas ac top_db max gain_db
let bandwidth_ghz = bandwidth_hz*1e-9
let peaking_db = top_db - low_db
echo "selector_gain_db = $&low_db"
echo "selector_bandwidth_ghz = $&bandwidth_ghz"
echo "selector_peaking_db = $&peaking_db"
.endc
.end
