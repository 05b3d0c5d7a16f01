test deck for tests/test_datasheet.py without the core
xcorr out vbn 0 corr_dac m=1
.end
