# the VGA's feedback string in one, two and four rows, for tests/fold_build.test
set width [dict get {sky130 5.73 sg13g2 4} $lah::kit]
foreach rows {1 2 4} {
    lah::resarray fold$rows -dev res_high_po -unit 104 -w $width -taps {1.0 1.4125 1.9953 2.8184 3.9811 5.6234 7.9433} -pins top -rows $rows
    lah::guard fold$rows -ring ptap
}
