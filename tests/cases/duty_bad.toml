# Records that the duty measurements must refuse

[[record]]
name = "garbled_row"
text = """time v(xrx_data.ck)
0 0
1e-12 0.35
2e-12 0.7x
"""
error = "MeasureError"

[[record]]
name = "short_row"
text = """time v(xrx_data.ck)
0 0
1e-12
2e-12 0.7
"""
error = "MeasureError"

[[record]]
name = "empty"
text = ""
error = "MeasureError"

[[record]]
name = "no_ck_column"
text = """time v(xrx_data.ckb)
0 0
1e-12 0.35
2e-12 0.7
"""
error = "DutyError"

[[record]]
name = "never_toggles"
text = """time v(xrx_data.ck)
0 0.1
1e-12 0.1
2e-12 0.1
3e-12 0.1
"""
error = "DutyError"
