# Measurement code notes

## Crossings passed over nan and backward time

crossings() took any pair of samples that was neither below nor above the level as a falling edge. A nan sample therefore gave a falling crossing at nan, and it hid a rising crossing without any error. Time that went backward gave crossings out of order. The function now checks that every array is finite and that time increases before it looks for crossings, and an unknown edge name raises MeasurementError. The nan and backward-time tests in tests/test_measure.py cover this.

## values() dropped measures that print their points

ngspice prints a max or min measure as `vmax = 6.499998e-01 at= 6.256000e-11`, and a trig/targ
measure with `targ=` and `trig=` after the value. values() in crissa/spice.py read only lines that
ended with the number, so these figures were lost. It now accepts the trailing fields on the same
line, and test_values_reads_measures_that_print_their_points in tests/test_spice.py covers it.
