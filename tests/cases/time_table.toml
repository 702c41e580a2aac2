# Sign-off output folders for the time table: each run folder's files, and the seconds after the start at which
# each file was last written.

[[run]]
path = "spec/lane/tt"
files = { "command.log.cmd" = "cd x && python3 tools/timed.py benches/lane/lane.py", "command.log" = "lane: done", "timing.json" = '{"cpu_s": 2400.0, "wall_s": 1300.0, "exit_code": 0}' }
written = { "command.log.cmd" = 0, "command.log" = 1300 }
expect = { fault = "", bench = "lane", corner = "tt", cpu = 2400.0, wall = 1300.0 }

[[run]]
path = "spec/deskew/ss"
files = { "run.log.cmd" = "cd x && ngspice -b run.sp", "run.log" = "code 0\nTotal analysis time (seconds) = 0.5\ncode 1\nTotal analysis time (seconds) = 812.25\ndeskew sweep done\n" }
written = { "run.log.cmd" = 0, "run.log" = 830 }
expect = { fault = "", bench = "deskew", corner = "ss", cpu = 812.25, wall = 830.0 }

[[run]]
path = "faults/selector_switch_narrow/run/spec/tx/ff"
files = { "command.log.cmd" = "cd x && python3 tools/timed.py benches/tx/tx.py", "command.log" = "tx: done", "timing.json" = '{"cpu_s": 150.5, "wall_s": 90.0, "exit_code": 0}' }
written = { "command.log.cmd" = 0, "command.log" = 90 }
expect = { fault = "selector_switch_narrow", bench = "tx", corner = "ff", cpu = 150.5, wall = 90.0 }

# The log of the sign-off run that a fault starts, which the table must pass over
[[ignored]]
path = "faults/selector_switch_narrow"
files = { "run.log.cmd" = "cd x && signoff run signoff/coulane.toml --only =spec", "run.log" = "SIGNOFF PARTIAL" }
written = { "run.log.cmd" = 0, "run.log" = 200 }

# Folders that must be refused
[[bad]]
name = "command bench without its timing record"
path = "spec/tx/tt"
files = { "command.log.cmd" = "cd x && python3 benches/tx/tx.py", "command.log" = "tx: done" }
written = { "command.log.cmd" = 0, "command.log" = 60 }

[[bad]]
name = "garbled timing record"
path = "spec/tx/ss"
files = { "command.log.cmd" = "cd x", "command.log" = "tx", "timing.json" = '{"cpu_s": "fast", "wall_s": 3}' }
written = { "command.log.cmd" = 0, "command.log" = 3 }

[[bad]]
name = "deck log without its analysis time"
path = "spec/deskew/tt"
files = { "run.log.cmd" = "cd x && ngspice -b run.sp", "run.log" = "code 0\ndeskew sweep done\n" }
written = { "run.log.cmd" = 0, "run.log" = 40 }

[[bad]]
name = "bench with no allowance"
path = "spec/mystery/tt"
files = { "command.log.cmd" = "cd x", "command.log" = "done", "timing.json" = '{"cpu_s": 1.0, "wall_s": 1.0, "exit_code": 0}' }
written = { "command.log.cmd" = 0, "command.log" = 1 }
