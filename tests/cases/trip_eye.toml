# Known answers for the selector eye at the pre-driver trip points

[trapezoid]
# Bits from 0 V to 1 V with linear edges of `edge` UI centred on each bit boundary. A threshold at x
# sees every edge shifted by (x - 0.5) * edge, rising and falling edges the opposite way, so the width
# is 1 - |2x - 1| * edge UI and the height is 2 * min(x, 1 - x) V.
ui = 62.5e-12
t_first = 0.2e-9
edge = 0.4
bits = [0, 1, 1, 0, 1, 0, 0, 0, 1, 1, 1, 0, 1, 1, 0, 0, 1, 0, 1, 1, 0, 0, 0, 0, 1, 0, 1, 0, 0, 1, 1, 0]
thresholds = [0.3, 0.5, 0.65, 0.9]
widths = [0.84, 1.0, 0.88, 0.68]
heights = [0.6, 1.0, 0.7, 0.2]
width_tolerance = 0.01
height_tolerance = 1e-3

[sweep]
# Two chains with tanh transfer curves around their trip points, swept over 0 to vdd.
vdd = 0.665
step = 1e-3
up_trip = 0.352
down_trip = 0.422
tolerance = 1e-3

[worst]
# Width and height of two chain eyes, the narrower eye with the taller height
narrow = [0.30, 0.837]
wide = [0.20, 0.910]

[lane]
text = """
* data lane
.subckt lane data ck pad vdd vss
Xselector d0 d0b d1 d1b ck ckb out outb vdd vss tx_selector
Xpredriver out outb up down
+ vdd vss tx_predriver
Xdriver up down driver_out vdd vss tx_driver
.ends lane
"""
netlists = """
.subckt tx_selector d0 d0b d1 d1b ck ckb out outb vdd vss
.ends
.subckt tx_predriver in inb up down vdd vss
.ends
"""
