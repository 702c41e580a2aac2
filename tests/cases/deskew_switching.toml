# Small deskew-line netlists for the plate switching count; each switch is a transistor named Nsw...

[[case]]
# binary weights straight from the pins: 1, 2 and 4 switches
name = "binary"
netlist = """
.subckt deskew_line clock_in code0 code1 code2 code3 code4 code5 code6 clock_out vdd vss
Nsw0_1 x0_1 code0 vss vss nmos_lvt l=21n nfin=4
Nsw1_1 x1_1 code1 vss vss nmos_lvt l=21n nfin=4
Nsw1_2 x1_2 code1 vss vss nmos_lvt l=21n nfin=4
Nsw2_1 x2_1 code2 vss vss nmos_lvt l=21n nfin=4
Nsw2_2 x2_2 code2 vss vss nmos_lvt l=21n nfin=4
Nsw2_3 x2_3 code2 vss vss nmos_lvt l=21n nfin=4
Nsw2_4 x2_4 code2 vss vss nmos_lvt l=21n nfin=4
R0_1 x0_1 vdd 1e6
.ends
"""
expect = { 0 = 1, 1 = 3, 2 = 1, 3 = 7, 7 = 7, 8 = 1 }
max = 7

[[case]]
# code0 and code1 through a NAND and an inverter, then a resistor, onto two switches; code0 through two
# inverters onto one
name = "decoded"
netlist = """
.subckt deskew_line clock_in code0 code1 code2 code3 code4 code5 code6 clock_out vdd vss
Nnand_ap both_b code0 vdd vdd pmos_lvt l=21n nfin=1
Nnand_bp both_b code1 vdd vdd pmos_lvt l=21n nfin=1
Nnand_an both_b code0 mid vss nmos_lvt l=21n nfin=2
Nnand_bn mid code1 vss vss nmos_lvt l=21n nfin=2
Nbothp both both_b vdd vdd pmos_lvt l=21n nfin=1
Nbothn both both_b vss vss nmos_lvt l=21n nfin=1
Rgate both both_gate 40000
Nsw_a x_a both_gate vss vss nmos_lvt l=21n nfin=4
Nsw_b x_b both_gate vss vss nmos_lvt l=21n nfin=4
Nonep one_b code0 vdd vdd pmos_lvt l=21n nfin=1
Nonen one_b code0 vss vss nmos_lvt l=21n nfin=1
Ntwop one one_b vdd vdd pmos_lvt l=21n nfin=1
Ntwon one one_b vss vss nmos_lvt l=21n nfin=1
Nsw_c x_c one vss vss nmos_lvt l=21n nfin=4
.ends
"""
expect = { 0 = 1, 1 = 1, 2 = 3, 3 = 3, 4 = 1 }
max = 3

[[bad]]
name = "floating_gate"
netlist = """
.subckt deskew_line clock_in code0 code1 code2 code3 code4 code5 code6 clock_out vdd vss
Nsw0_1 x0_1 nowhere vss vss nmos_lvt l=21n nfin=4
.ends
"""

[[bad]]
name = "no_switches"
netlist = """
.subckt deskew_line clock_in code0 code1 code2 code3 code4 code5 code6 clock_out vdd vss
Nbufn n0 clock_in vss vss nmos_lvt l=21n nfin=2
.ends
"""

[[bad]]
name = "other_cell"
netlist = """
.subckt clock_delay clock_in clock_out vdd vss
Nsw0_1 x0_1 code0 vss vss nmos_lvt l=21n nfin=4
.ends
"""

[[bad]]
name = "supply_short"
netlist = """
.subckt deskew_line clock_in code0 code1 code2 code3 code4 code5 code6 clock_out vdd vss
Nshortp mid code0 vdd vdd pmos_lvt l=21n nfin=1
Nshortn mid code1 vss vss nmos_lvt l=21n nfin=1
Nsw0_1 x0_1 mid vss vss nmos_lvt l=21n nfin=4
.ends
"""

[[bad]]
name = "unknown_device"
netlist = """
.subckt deskew_line clock_in code0 code1 code2 code3 code4 code5 code6 clock_out vdd vss
Nsw0_1 x0_1 code0 vss vss jfet_n l=21n nfin=4
.ends
"""
