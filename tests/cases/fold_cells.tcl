# short strings folded into rows, for tests/resarray_fold.test
lah::resarray two -dev rppd -unit 2k -taps {1 2 4} -dummies 1 -rows 2
lah::guard two -ring ptap
lah::resarray three -dev rppd -unit 2k -taps {1 2 4} -dummies 2 -rows 3
lah::guard three -ring ptap
lah::resarray bare -dev rppd -unit 2k -taps {1 2 4} -dummies 0 -rows 2
lah::guard bare -ring ptap
