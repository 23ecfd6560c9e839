Spread bench tables for tests/test_datasheet.py. Every number here is made up for the test, not simulated:
the common modes are those the bench runs at (0.1, 0.3, VDD/2, VDD-0.3 and VDD-0.1 V at the corner's VDD),
and each command.log's settle_ns is the largest of its table.
