# VGA call list
set vga [lah::params vga]
dict with vga {}

# input pair, its n-well on its common source
lah::pair in -dev pfet_01v8_lvt -w $in_w -l $in_l -nf $in_nf -pattern ABBA -dummies 2
lah::guard in -ring ntap -net s -shield vss

# tail and bias mirrors, first-stage load
lah::mirror tail -dev pfet_01v8 -ratio $tail_ref:$tail_out -w $tail_w -l $tail_l -centroid
lah::guard tail -ring ntap
lah::mirror load -dev $load_dev -ratio $load_units:$load_units -w $load_w -l $load_l -centroid
lah::guard load -ring ptap
lah::mirror bias -dev nfet_01v8 -ratio $bias_ref:$bias_out -w $bias_w -l $bias_l -centroid
lah::guard bias -ring ptap

# second stage and its current source
lah::device drive -dev $load_dev -w $drive_w -l $drive_l -nf $drive_nf
lah::guard drive -ring ptap
lah::device source -dev pfet_01v8 -w $tail_w -l $tail_l -nf $source_units
lah::guard source -ring ntap

# Miller compensation
lah::device rz -dev res_high_po -w $rz_w -l $rz_l
lah::guard rz -ring ptap
lah::device cc -dev cap_mim_m3_1 -w $cc_w -l $cc_l -count $cc_units

# feedback string, folded into rows, and its tap switches
lah::resarray fb -dev res_high_po -unit $fb_unit -w $fb_w -taps $fb_gains -pins top -rows $fb_rows
lah::guard fb -ring ptap
for {set k 6} {$k >= 0} {incr k -1} {
    lah::device sw$k -dev nfet_01v8_lvt -w $sw_w -l $sw_l -nf $sw_nf
    lah::guard sw$k -ring ptap
}

# gather the switches under the op-amp in the order of their taps along the
# string's top edge, so that the inverting input and the tap wires stay short
lah::block vga -netlist [lah::built vga.spice] -floorplan {
    {bias source}
    {tail in drive}
    {load rz cc}
    {sw0 sw1 sw6 sw5 sw2 sw4 sw3}
    {fb}
}
