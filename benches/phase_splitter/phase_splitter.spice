phase splitter skew and power
vsup vdd 0 {vdd}
vsplitter vdd_splitter 0 {vdd}

* drive through an inverter like the deskew line's output stage
vclock clock_source 0 pulse(0 {vdd} 20p 15p 15p 47.5p 125p)
rclock clock_source clock_drive {100*res_scale}
Ndrivep in clock_drive vdd vdd pmos_lvt l=21n nfin=4
Ndriven in clock_drive 0 0 nmos_lvt l=21n nfin=4

xdut in ck ckb vdd_splitter 0 phase_splitter

* load each phase with its slicer, ck also with the deserialiser lane clock
vinput slicer_in 0 0.45
vreference slicer_reference 0 0.40
xeven slicer_in slicer_reference ck vdd even evenb vdd 0 strongarm_slicer
xodd slicer_in slicer_reference ckb vdd odd oddb vdd 0 strongarm_slicer
cdeserialiser ck 0 {2f*cap_scale}

.tran 0.5p 1.2n

* take one cycle of each signal after 700 ps
.meas tran ck_rise when v(ck)={vdd/2} rise=1 td=700p
.meas tran ck_fall_a when v(ck)={vdd/2} fall=1 td=700p
.meas tran ck_fall_b when v(ck)={vdd/2} fall=2 td=700p
.meas tran ck_next when v(ck)={vdd/2} rise=2 td=700p
.meas tran ck_fall param='ck_fall_a > ck_rise ? ck_fall_a : ck_fall_b'
.meas tran ckb_fall_a when v(ckb)={vdd/2} fall=1 td=680p
.meas tran ckb_fall_b when v(ckb)={vdd/2} fall=2 td=680p
.meas tran ckb_rise_a when v(ckb)={vdd/2} rise=1 td=680p
.meas tran ckb_rise_b when v(ckb)={vdd/2} rise=2 td=680p
.meas tran ckb_fall param='abs(ckb_fall_a - ck_rise) < abs(ckb_fall_b - ck_rise) ? ckb_fall_a : ckb_fall_b'
.meas tran ckb_rise param='abs(ckb_rise_a - ck_fall) < abs(ckb_rise_b - ck_fall) ? ckb_rise_a : ckb_rise_b'
.meas tran in_rise when v(in)={vdd/2} rise=1 td=650p
.meas tran in_fall_a when v(in)={vdd/2} fall=1 td=650p
.meas tran in_fall_b when v(in)={vdd/2} fall=2 td=650p
.meas tran in_next when v(in)={vdd/2} rise=2 td=650p
.meas tran in_fall param='in_fall_a > in_rise ? in_fall_a : in_fall_b'

* skew of the complementary edges and duty
.meas tran ck_rise_skew_ps param='1e12*(ck_rise - ckb_fall)'
.meas tran ck_fall_skew_ps param='1e12*(ck_fall - ckb_rise)'
.meas tran splitter_skew_ps param='max(abs(ck_rise_skew_ps), abs(ck_fall_skew_ps))'
.meas tran splitter_delay_ps param='1e12*(ck_rise - in_rise)'
.meas tran splitter_duty_change_ps param='1e12*((ck_fall - ck_rise) - (ck_next - ck_fall) - (in_fall - in_rise) + (in_next - in_fall))'

* power of the splitter alone
.meas tran splitter_current avg i(vsplitter) from=500p to=1000p
.meas tran splitter_power_mw param='-1e3*splitter_current*vdd'
.end
