# Walk records the measurement must refuse

[[record]]
name = "garbled_row"
text = """time v(lane_clock) v(xrx_data.deskewed) v(xrx_data.ck) v(xrx_data.ckb) v(clock_2g) v(xrx_data.xduty.control)
0 0 0 0 0.7 0 0.4
1e-12 0.35 0 0 0.7 0 0.4
2e-12 0.7 0 0.x 0.7 0 0.4
"""

[[record]]
name = "short_row"
text = """time v(lane_clock) v(xrx_data.deskewed) v(xrx_data.ck) v(xrx_data.ckb) v(clock_2g) v(xrx_data.xduty.control)
0 0 0 0 0.7 0 0.4
1e-12 0.35 0 0 0.7
2e-12 0.7 0 0 0.7 0 0.4
"""

[[record]]
name = "no_divider_column"
text = """time v(lane_clock) v(xrx_data.deskewed) v(xrx_data.ck) v(xrx_data.ckb) v(xrx_data.xduty.control)
0 0 0 0 0.7 0.4
1e-12 0.35 0 0 0.7 0.4
2e-12 0.7 0 0 0.7 0.4
"""

[[record]]
name = "empty"
text = ""
