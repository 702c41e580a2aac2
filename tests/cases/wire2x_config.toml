[[bench]]
name = "tx"
command = "python3 benches/tx/tx.py"

[[bench]]
name = "logic"
command = "python3 benches/logic/logic.py"
no_corners = "RTL simulation has no process corner"
