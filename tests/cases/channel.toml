# Package channel targets

[netlist]
path = "spice/package_channel.spice"
subckt = "package_channel tx rx aggressor1_tx aggressor1_rx aggressor2_tx aggressor2_rx vss"
generator = "channel/fit_channel.py"

# The trace loss is measured with the pads removed (cap_scale = 0), the rest with them.
[figures]
frequency = 8e9
trace_loss_db = 4.0
trace_loss_tolerance_db = 0.3
loss_with_pads_db = 4.38
loss_with_pads_tolerance_db = 0.1
fext_db = -26.0
fext_tolerance_db = 1.0

[sweep]
step = 1e-12
samples = 8192
points = 1200

[pulse]
delay = 50e-12
bit = 62.5e-12
edge = 15e-12
stop = 3e-9
tolerance = 0.02
