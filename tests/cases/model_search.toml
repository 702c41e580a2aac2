# Known answers for the model bench's search cases: log lines as model_tb prints them

# Status register of a FAIL: cause 3, lane 5, odd slicer (bit 11), link_failed (bit 6)
[fail]
status = "00003ac0"
cause = 3
lane = 5
slicer = "odd"

# Two ACTIVE runs of one case, the second one code lower on lane 5 even and two codes higher on lane 9 odd
[active]
even = 40
odd = 41
lower_lane = 5
higher_lane = 9
