* test subcircuit for tests/test_datasheet.py, whose core instance runs over a continuation line
.subckt datasheet_array OUT VBN VSS
xcore OUT OUT OUT
+ VBN VBN VSS dac_core
.ends datasheet_array
