# Test input for tests/test_datasheet.py, made up for the test.
include = "tests/cases/datasheet_limits.toml"

[[cell]]
name = "dac_core"
extracted = "build/layout/dac_core_merged.spice"

[[bench]]
name = "tone_off"
command = "python3 scripts/tone_off.py"
cell = ["bias", "dac_core"]

[[bench]]
name = "launch"
deck = "tests/cases/datasheet_core.sp"

[[bench]]
name = "corr_dnl"
deck = "tests/cases/datasheet_plain.sp"

[[bench]]
name = "pd"
deck = "tests/cases/datasheet_core.sp"

[[bench]]
name = "rtl"
command = "make -s rtl-check"

[[bench]]
name = "mnc"
command = "python3 scripts/mnc_bench.py"
