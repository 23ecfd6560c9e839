Noise bench spectra for tests/test_datasheet.py. Every number here is made up for the test, not simulated:
1/f noise of 1400 (tt) and 1700 nV/rtHz (ff_hot_reshigh) at 10 Hz on a white floor of 80 and 100 nV/rtHz,
3 points a decade from 0.1 Hz to 100 kHz as the bench sweeps, and each run.log's lf_uvrms is its table's rms
over 0.5 to 150 Hz by the bench's rule.
