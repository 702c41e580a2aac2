# Waveform file and sampling cases
#
# The good file is the head of a wrdata file that ngspice wrote with
# wr_singlescale and wr_vecnames set (trailing blanks kept).

[good]
text = """
 time            v(a)            v(b)            i(v1)          
 0.00000000e+00  0.00000000e+00  0.00000000e+00  0.00000000e+00 
 1.00000000e-14  1.00000000e-03  9.90099010e-06 -9.90099010e-06 
 2.00000000e-14  2.00000000e-03  2.96049407e-05 -1.97039506e-05 
 4.00000000e-14  4.00000000e-03  8.84246448e-05 -3.91157536e-05 
"""
names = ["v(a)", "v(b)", "i(v1)"]
rows = 4
last_time = 4.0e-14
last_b = 8.84246448e-05

# ngspice can print two rows with one time just after a breakpoint; the later row is kept
[repeated]
text = """
 time                v(a)
 0.000000000000e+00  0.1
 8.160000000000e-09  0.2
 8.160000000000e-09  0.3
 8.160000000001e-09  0.4
"""
rows = 3
values = [0.1, 0.3, 0.4]

[[bad]]
name = "empty_file"
text = ""

[[bad]]
name = "header_only"
text = " time  v(a)  v(b)\n"

[[bad]]
name = "one_row"
text = " time  v(a)\n 0.0  1.0\n"

[[bad]]
name = "text_field"
text = " time  v(a)  v(b)\n 0.0  0.1  0.2\n 1e-12  0.1  abc\n 2e-12  0.3  0.4\n"

[[bad]]
name = "short_row"
text = " time  v(a)  v(b)\n 0.0  0.1  0.2\n 1e-12  0.1\n 2e-12  0.3  0.4\n"

[[bad]]
name = "long_row"
text = " time  v(a)  v(b)\n 0.0  0.1  0.2\n 1e-12  0.1  0.2  0.3\n 2e-12  0.3  0.4\n"

[[bad]]
name = "decreasing_time"
text = " time  v(a)\n 0.0  0.1\n 2e-12  0.2\n 1e-12  0.3\n"

[[bad]]
name = "one_distinct_time"
text = " time  v(a)\n 1e-12  0.1\n 1e-12  0.2\n"

[[bad]]
name = "nan_value"
text = " time  v(a)\n 0.0  0.1\n 1e-12  nan\n 2e-12  0.3\n"

[[bad]]
name = "no_vector"
text = " time\n 0.0\n 1e-12\n"

[[bad]]
name = "without_singlescale"
text = " time  v(a)  time  v(b)\n 0.0  0.1  0.0  0.2\n 1e-12  0.2  1e-12  0.3\n"

[[bad]]
name = "no_header"
text = " 0.0  0.1\n 1e-12  0.2\n 2e-12  0.3\n"

# A ramp of 2 V/ns from 0.1 V at 1 ns, sampled at known instants
[ramp]
time = [1.0e-9, 2.0e-9, 3.0e-9]
values = [0.1, 2.1, 4.1]
instants = [1.0e-9, 1.25e-9, 2.5e-9, 3.0e-9]
expected = [0.1, 0.6, 3.1, 4.1]
outside = [0.999e-9, 3.001e-9]
