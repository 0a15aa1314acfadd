# Small gm/Id table for tests/gmid.test
kit sky130 10 0.6 {vgs id_w gm_id gds_id cgg_w cdd_w sid_th_w sid_fl_w}

# gm/Id peaks at the second row
table tt devp 500 {
    {0.100 1e-09 20 1.0 1.0e-15 4e-16 1e-27 1e-28}
    {0.200 4e-09 24 0.9 1.2e-15 4e-16 4e-27 2e-28}
    {0.300 2e-08 18 0.8 1.6e-15 5e-16 2e-26 4e-27}
    {0.400 1e-07 12 0.6 2.0e-15 5e-16 1e-25 6e-26}
    {0.500 3e-07 6 0.4 2.4e-15 6e-16 3e-25 2e-25}
}

# gm/Id peaks at the first row
table tt devp 1000 {
    {0.100 1e-09 25 1.0 2.0e-15 4e-16 1e-27 1e-28}
    {0.200 5e-09 20 0.9 2.2e-15 4e-16 5e-27 3e-28}
    {0.300 2e-08 15 0.8 2.6e-15 5e-16 2e-26 5e-27}
    {0.400 6e-08 10 0.6 3.0e-15 5e-16 6e-26 4e-26}
}

# id_w stands on a floor for its first three rows
table tt devn 500 {
    {0.100 6e-14 0.03 1.7 1.0e-15 4e-16 6e-35 0}
    {0.200 6e-14 0.04 1.7 1.0e-15 4e-16 6e-35 0}
    {0.300 5.9e-14 2 1.6 1.1e-15 4e-16 6e-35 0}
    {0.400 1e-12 20 1.0 1.2e-15 4e-16 1e-30 1e-31}
    {0.500 1e-10 22 0.9 1.3e-15 4e-16 1e-28 1e-29}
    {0.600 1e-08 16 0.8 1.5e-15 4e-16 1e-26 1e-27}
}

table ss_cold devp 500 {
    {0.100 5e-10 22 1.0 1.0e-15 4e-16 1e-27 1e-28}
    {0.200 2e-09 19 0.9 1.2e-15 4e-16 4e-27 2e-28}
}

switch tt devn 150 1.800 0.70 {{0.70 1500 1.0e-15} {0.80 2000 1.1e-15}}
switch ss_cold devn 150 1.620 0.70 {{0.70 3000 1.2e-15} {0.80 9000 0.9e-15}}
