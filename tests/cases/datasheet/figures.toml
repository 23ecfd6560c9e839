# figure templates for tests/test_datasheet.py

[A1]
figure = "{gmt_flat} ({gmt_flat:status}, limit {gmt_flat:limit}); ugf {ugf:span}"

[A2]
figure = "passes"
typed = "no sign-off row: a test"
