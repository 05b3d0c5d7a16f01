# Test input for tests/test_datasheet.py, made up for the test: two corners and seven rows.
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
params = {vddd = 1.8}

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"
params = {vddd = 1.62}

[[spec]]
name = "sfdr"
about = "SFDR with DEM and MNC off"
figure = "tone_off.sfdr_db"
min = 50
unit = "dBc"

[[spec]]
name = "agree"
about = "Model against transistors"
figure = "tone_off.agree_db"
max = 2
unit = "dB"

[[spec]]
name = "launch_hold"
about = "Launch hold margin"
figure = "launch.hold_ns"
min = 3
unit = "ns"

[[spec]]
name = "corr_dnl"
about = "Correction DAC DNL under mismatch"
figure = "corr_dnl.dnl_lsb"
max = 0.5
unit = "LSB"
samples = 3

[[spec]]
name = "mnc_sndr"
about = "SNDR after MNC (model)"
figure = "mnc.sndr_on_db"
min = 56
unit = "dB"
samples = 3

[[spec]]
name = "rtl_bench"
about = "Failures of the logic bench"
figure = "rtl.failures"
max = 0
corners = ["tt"]

[[spec]]
name = "pd_current"
about = "Supply current in power-down"
figure = "pd.idd_ua"
max = 2
unit = "uA"
corners = ["ss_cold"]
stretch = true
