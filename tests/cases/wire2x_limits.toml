[[spec]]
name = "eye_height"
figure = "lane.eye_height_mv"
min = 60
unit = "mV"
corners = ["ss"]

[[spec]]
name = "eye_height_wire2x"
figure = "lane.eye_height_mv"
min = 45
unit = "mV"
corners = ["ss"]
at = {wire_scale = 2.0}
stretch = true

[[spec]]
name = "pwd"
figure = "tx.pwd_ps"
max = 4
unit = "ps"

[[spec]]
name = "no_bar"
figure = "tx.tx_high_mv"
