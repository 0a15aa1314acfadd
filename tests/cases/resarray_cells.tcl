# a short string with two dummies at each end, for tests/resarray.test
lah::resarray str -dev rppd -unit 2k -taps {1 2 4} -dummies 2
lah::guard str -ring ptap
