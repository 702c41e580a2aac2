# Walk records the measurement must refuse

[[record]]
name = "garbled_row"
text = """time v(clock_in) v(xlane.deskewed) v(xlane.ck) v(xlane.ckb) v(clock_2g) v(xlane.xduty.control)
0 0 0 0 0.7 0 0.4
1e-12 0.35 0 0 0.7 0 0.4
2e-12 0.7 0 0.x 0.7 0 0.4
"""

[[record]]
name = "short_row"
text = """time v(clock_in) v(xlane.deskewed) v(xlane.ck) v(xlane.ckb) v(clock_2g) v(xlane.xduty.control)
0 0 0 0 0.7 0 0.4
1e-12 0.35 0 0 0.7
2e-12 0.7 0 0 0.7 0 0.4
"""

[[record]]
name = "no_divider_column"
text = """time v(clock_in) v(xlane.deskewed) v(xlane.ck) v(xlane.ckb) v(xlane.xduty.control)
0 0 0 0 0.7 0.4
1e-12 0.35 0 0 0.7 0.4
2e-12 0.7 0 0 0.7 0.4
"""

[[record]]
name = "empty"
text = ""
