test deck for tests/test_datasheet.py that holds the core through an included file
.include datasheet_array.sp
xarray out vbn 0 datasheet_array
.end
