# gm/Id table with a value that is no number, for tests/gmid.test
kit sky130 10 0.6 {vgs id_w gm_id gds_id cgg_w cdd_w sid_th_w sid_fl_w}

table tt devp 500 {
    {0.100 1e-09 20 1.0 1.0e-15 4e-16 1e-27 1e-28}
    {0.200 4e-09 2x4 0.9 1.2e-15 4e-16 4e-27 2e-28}
}
switch tt devn 150 1.800 0.70 {{0.70 1500 1.0e-15}}
