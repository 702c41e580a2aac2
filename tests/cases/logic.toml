# Logic bench result lines, written for the parser's known-answer tests

good = """
bring-up ended after 6456 word clocks: active 1 failed 0 state 17 cause 0 lane 0 slicer 0
result mode idle failures 0 bring_up_words 6456 data_words 917 data_errors 0 prbs_errors 0 flagged 0 idle_resume_errors 2 wake_words 26 restarts 10336 restarts_short 3 restarts_moved 18 slots 0
- logic_tb.sv:268: Verilog $finish
"""

no_result = """
bring-up ended after 6456 word clocks: active 1 failed 0 state 17 cause 0 lane 0 slicer 0
- logic_tb.sv:268: Verilog $finish
"""

garbled = """
result mode idle failures 0 bring_up_words 64x56 data_words 917 data_errors 0 prbs_errors 0 flagged 0 idle_resume_errors 0 wake_words 26
- logic_tb.sv:268: Verilog $finish
"""

short = """
result mode idle failures 0 bring_up_words 6456 data_words 917 data_errors 0 prbs_errors 0 flagged 0 wake_words 26
- logic_tb.sv:268: Verilog $finish
"""

unfinished = """
result mode idle failures 0 bring_up_words 6456 data_words 917 data_errors 0 prbs_errors 0 flagged 0 idle_resume_errors 0 wake_words 26
"""

twice = """
result mode idle failures 0 bring_up_words 6456 data_words 917 data_errors 0 prbs_errors 0 flagged 0 idle_resume_errors 0 wake_words 26
result mode idle failures 0 bring_up_words 6456 data_words 917 data_errors 0 prbs_errors 0 flagged 0 idle_resume_errors 0 wake_words 26
- logic_tb.sv:268: Verilog $finish
"""
