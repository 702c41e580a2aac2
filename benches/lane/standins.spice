* Behavioural stand-ins for the lane bench
* Each subcircuit has the ports of the block it stands for. The lane bench includes one only while the
* block has no transistor netlist, and says so in its figures; none of these is part of the product.

.model sb_switch sw vt=0 vh=0.005 ron=200 roff=1e12

* regenerate a CMOS level with a 5 ps edge
.subckt sb_buffer in out vdd vss gain=60
B1 raw vss V = V(vdd,vss) * 0.5 * (1 + tanh({gain} * (V(in,vss) - V(vdd,vss) / 2)))
R1 raw out 250
C1 out vss 20f
.ends sb_buffer

.subckt sb_inverter in out vdd vss
B1 raw vss V = V(vdd,vss) * 0.5 * (1 - tanh(60 * (V(in,vss) - V(vdd,vss) / 2)))
R1 raw out 250
C1 out vss 20f
.ends sb_inverter

* transparent while clock is high
.subckt sb_latch_high d clock q vdd vss
B1 control vss V = V(clock,vss) - V(vdd,vss) / 2
S1 d hold control vss sb_switch
C1 hold vss 2f
X1 hold q vdd vss sb_buffer
.ends sb_latch_high

* rising-edge flip-flop
.subckt sb_flop d clock q vdd vss
X1 clock clockb vdd vss sb_inverter
X2 d clockb middle vdd vss sb_latch_high
X3 middle clock q vdd vss sb_latch_high
.ends sb_flop

* select a while select is high
.subckt sb_mux a b select y vdd vss
B1 raw vss V = V(select,vss) > V(vdd,vss) / 2 ? V(a,vss) : V(b,vss)
X1 raw y vdd vss sb_buffer
.ends sb_mux

.subckt tx_clock_buffer clock_in ck ckb vdd vss
X1 clock_in ck vdd vss sb_buffer
X2 clock_in ckb vdd vss sb_inverter
.ends tx_clock_buffer

.subckt tx_divided_clock_buffer in inb out outb vdd vss
X1 in out vdd vss sb_buffer
X2 inb outb vdd vss sb_buffer
.ends tx_divided_clock_buffer

.subckt clock_divider clock reset slip out outb vdd vss
B1 next vss V = V(reset,vss) > V(vdd,vss) / 2 ? 0 : V(outb,vss)
X1 next clock out vdd vss sb_flop
X2 out outb vdd vss sb_inverter
.ends clock_divider

.subckt clock_divider_free clock reset out outb vdd vss
B1 next vss V = V(reset,vss) > V(vdd,vss) / 2 ? 0 : V(outb,vss)
X1 next clock out vdd vss sb_flop
X2 out outb vdd vss sb_inverter
.ends clock_divider_free

.subckt cmos_latch d clock clockb q vdd vss
X1 d clock q vdd vss sb_latch_high
.ends cmos_latch

.subckt c2mos_latch d clock clockb q vdd vss
X1 d clock q vdd vss sb_latch_high
.ends c2mos_latch

.subckt c2mos_flop d clock clockb q vdd vss
X1 d clock q vdd vss sb_flop
.ends c2mos_flop

.subckt cmos_mux2 a b select selectb y vdd vss
X1 a b select y vdd vss sb_mux
.ends cmos_mux2

* capture at the rising edge of clock, then A while clock is low and B while it is high
.subckt sb_serial2 a b clock y vdd vss
X1 a clock qa vdd vss sb_flop
X2 b clock qb0 vdd vss sb_flop
X3 clock clockb vdd vss sb_inverter
X4 qb0 clockb qb vdd vss sb_latch_high
X5 qb qa clock y vdd vss sb_mux
.ends sb_serial2

.subckt tx_serialiser data0 data1 data2 data3 data4 data5 data6 data7 clock_2g clock_2gb clock_4g clock_4gb ck ckb d0 d0b d1 d1b vdd vss
X1 data0 data4 clock_2g p vdd vss sb_serial2
X2 data2 data6 clock_2g q vdd vss sb_serial2
X3 data1 data5 clock_2g r vdd vss sb_serial2
X4 data3 data7 clock_2g s vdd vss sb_serial2
* the 2 GHz stage changes at every 4 GHz rising edge, so the 4:2 stage captures on clock_4gb
X5 p q clock_4gb even vdd vss sb_serial2
X6 r s clock_4gb odd vdd vss sb_serial2
* retime at the falling edge of ck; d1 waits for ck high so it is stable while ckb is high
X7 even ckb d0 vdd vss sb_flop
X8 odd ckb odd_retimed vdd vss sb_flop
X11 odd_retimed ck d1 vdd vss sb_latch_high
X9 d0 d0b vdd vss sb_inverter
X10 d1 d1b vdd vss sb_inverter
.ends tx_serialiser

.subckt tx_selector d0 d0b d1 d1b ck ckb out outb vdd vss
B1 pick vss V = V(ck,vss) > V(vdd,vss) / 2 ? V(d0,vss) / V(vdd,vss) : V(d1,vss) / V(vdd,vss)
B2 rawp vss V = V(vdd,vss) - 0.42 * (1 - V(pick,vss))
B3 rawn vss V = V(vdd,vss) - 0.42 * V(pick,vss)
R1 rawp out 300
C1 out vss 15f
R2 rawn outb 300
C2 outb vss 15f
.ends tx_selector

.subckt tx_predriver in inb up down vdd vss
B1 rawu vss V = V(vdd,vss) * 0.5 * (1 + tanh(40 * (V(in,vss) - V(inb,vss))))
B2 rawd vss V = V(vdd,vss) * 0.5 * (1 - tanh(40 * (V(in,vss) - V(inb,vss))))
R1 rawu up 100
C1 up vss 30f
R2 rawd down 100
C2 down vss 30f
.ends tx_predriver

* Thevenin source of 36 ohm
.subckt tx_driver up down pad vdd vss
B1 open vss V = 0.52 * V(vdd,vss) / 0.7 * V(up,vss) / (V(up,vss) + V(down,vss) + 1e-3)
R1 open pad 36
.ends tx_driver

.subckt rx_termination pad vdd vss
R1 pad vss {50*res_scale}
.ends rx_termination

.subckt clock_receiver pad clock_out vdd vss
R1 pad mean 5k
C1 mean vss 200f
B1 raw vss V = V(vdd,vss) * 0.5 * (1 + tanh(80 * (V(pad,vss) - V(mean,vss))))
R2 raw clock_out 100
C2 clock_out vss 50f
.ends clock_receiver

* delay of about 40 ps plus 0.8 ps a code
.subckt deskew_line clock_in code0 code1 code2 code3 code4 code5 code6 clock_out vdd vss
B1 current vss V = V(vdd,vss) * 0.5 * (1 + tanh(60 * (V(clock_in,vss) - V(vdd,vss) / 2)))
B2 slow vss I = -(V(current,vss) - V(slow,vss)) / (500 + 30 * (
+ (V(code0,vss) > 0.35 ? 1 : 0) + 2 * (V(code1,vss) > 0.35 ? 1 : 0) + 4 * (V(code2,vss) > 0.35 ? 1 : 0)
+ + 8 * (V(code3,vss) > 0.35 ? 1 : 0) + 16 * (V(code4,vss) > 0.35 ? 1 : 0) + 32 * (V(code5,vss) > 0.35 ? 1 : 0)
+ + 64 * (V(code6,vss) > 0.35 ? 1 : 0)))
C1 slow vss 40f
X1 slow clock_out vdd vss sb_buffer
.ends deskew_line

* the duty loop's correction is left out
.subckt duty_corrector in ck_sense ckb_sense out vdd vss
X1 in out vdd vss sb_buffer
.ends duty_corrector

.subckt phase_splitter in ck ckb vdd vss
X1 in ck vdd vss sb_buffer
X2 in ckb vdd vss sb_inverter
.ends phase_splitter

* enable is held high in the lane
.subckt strongarm_slicer in reference clock enable q qb vdd vss
B1 sign vss V = V(vdd,vss) * 0.5 * (1 + tanh(500 * (V(in,vss) - V(reference,vss))))
X1 sign clock q vdd vss sb_flop
X2 q qb vdd vss sb_inverter
.ends strongarm_slicer

.subckt reference_dac code0 code1 code2 code3 code4 code5 code6 out vdd vss
B1 raw vss V = 0.0035 * V(vdd,vss) / 0.7 * (
+ (V(code0,vss) > 0.35 ? 1 : 0) + 2 * (V(code1,vss) > 0.35 ? 1 : 0) + 4 * (V(code2,vss) > 0.35 ? 1 : 0)
+ + 8 * (V(code3,vss) > 0.35 ? 1 : 0) + 16 * (V(code4,vss) > 0.35 ? 1 : 0) + 32 * (V(code5,vss) > 0.35 ? 1 : 0)
+ + 64 * (V(code6,vss) > 0.35 ? 1 : 0))
R1 raw out 1k
C1 out vss 200f
.ends reference_dac

* shift even bits at the falling edge and odd bits at the rising edge, load a byte every fourth rising edge
.subckt rx_deserialiser even odd lane_clock slip reset data0 data1 data2 data3 data4 data5 data6 data7 clock_2g vdd vss
X1 lane_clock lane_clockb vdd vss sb_inverter
X2 even lane_clockb e0 vdd vss sb_flop
X3 e0 lane_clockb e1 vdd vss sb_flop
X4 e1 lane_clockb e2 vdd vss sb_flop
X5 e2 lane_clockb e3 vdd vss sb_flop
X6 odd lane_clock o0 vdd vss sb_flop
X7 o0 lane_clock o1 vdd vss sb_flop
X8 o1 lane_clock o2 vdd vss sb_flop
X9 o2 lane_clock o3 vdd vss sb_flop
X10 lane_clock reset slip c4 c4b vdd vss clock_divider
X11 c4 reset slip c2 c2b vdd vss clock_divider
* load when the divide-by-4 count is at its last rising edge
B1 load vss V = (V(c4,vss) > 0.35 && V(c2,vss) > 0.35) ? V(vdd,vss) : 0
X12 o3 data0 load lane_clock data0 vdd vss sb_hold
X13 e3 data1 load lane_clock data1 vdd vss sb_hold
X14 o2 data2 load lane_clock data2 vdd vss sb_hold
X15 e2 data3 load lane_clock data3 vdd vss sb_hold
X16 o1 data4 load lane_clock data4 vdd vss sb_hold
X17 e1 data5 load lane_clock data5 vdd vss sb_hold
X18 o0 data6 load lane_clock data6 vdd vss sb_hold
X19 e0 data7 load lane_clock data7 vdd vss sb_hold
X20 c2 clock_2g vdd vss sb_inverter
.ends rx_deserialiser

* flop that loads d while load is high, else keeps q
.subckt sb_hold d q load clock out vdd vss
B1 next vss V = V(load,vss) > V(vdd,vss) / 2 ? V(d,vss) : V(q,vss)
X1 next clock out vdd vss sb_flop
.ends sb_hold

* lossless line with a first-order loss of about 4 dB at 8 GHz
.subckt package_channel tx rx aggressor1_tx aggressor1_rx aggressor2_tx aggressor2_rx vss
C1 tx vss 150f
T1 tx vss mid vss z0=50 td=95p
R1 mid rx 12
C2 rx vss 150f
C3 aggressor1_tx vss 150f
T2 aggressor1_tx vss a1 vss z0=50 td=95p
R2 a1 aggressor1_rx 12
C4 aggressor1_rx vss 150f
C5 aggressor2_tx vss 150f
T3 aggressor2_tx vss a2 vss z0=50 td=95p
R3 a2 aggressor2_rx 12
C6 aggressor2_rx vss 150f
.ends package_channel

.subckt tx_clocking clock_in reset ck ckb clock_4g clock_4gb clock_2g clock_2gb clock_1g vdd vss
X1 clock_in ck ckb vdd vss tx_clock_buffer
X2 ck reset clock_4g clock_4gb vdd vss clock_divider_free
X3 clock_4g reset clock_2g clock_2gb vdd vss clock_divider_free
X4 clock_2g reset clock_1g clock_1gb vdd vss clock_divider_free
.ends tx_clocking
