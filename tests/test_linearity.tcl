source $root/model/linearity.tcl

set cases $root/tests/cases

test linearity_grid {
    set skews [linearity::grid -2000 2000 1]
    near [llength $skews] 4001 0
    near [lindex $skews 0] -2000 0
    near [lindex $skews 2000] 0 0
    fails {linearity::grid -2000 2000 0} "no grid*"
    fails {linearity::grid 2000 -2000 1} "no grid*"
    fails {linearity::grid -2000 2e3 1} "*not a whole number*"
}

test linearity_straight {
    lassign [linearity::read_charges $cases/linearity_straight.dat] skews charges
    near [llength $skews] 401 0
    set figures [linearity::figures $skews $charges]
    near [dict get $figures reversals] 0 0
    near [dict get $figures min_gain_pct] 100.0 1e-6
    near [dict get $figures min_gain_all_pct] 100.0 1e-6
    near [dict get $figures charge_1ns_fc] 42.0 1e-9
}

# A dip to half gain from 30 to 40 ps and to a quarter from -1500 to -1490 ps,
# and the same mirrored, so the smaller dip comes first and then last.
test linearity_dips_both_orders {
    foreach file {linearity_dips.dat linearity_dips_mirrored.dat} q1ns {41.79 42.0} {
        lassign [linearity::read_charges $cases/$file] skews charges
        set figures [linearity::figures $skews $charges]
        near [dict get $figures charge_1ns_fc] $q1ns 1e-6
        near [dict get $figures min_gain_pct] [expr {100 * 0.021 / ($q1ns / 1000)}] 0.01
        near [dict get $figures min_gain_all_pct] [expr {100 * 0.0105 / ($q1ns / 1000)}] 0.01
        near [dict get $figures reversals] 0 0
    }
}

test linearity_reversals {
    set skews [linearity::grid -1000 1000 1]
    set charges [lmap skew $skews {expr {$skew == 5 || $skew == -700 ? 0.042 * ($skew - 2) : 0.042 * $skew}}]
    near [dict get [linearity::figures $skews $charges] reversals] 2 0
}

test linearity_bad_input {
    fails {linearity::read_charges $cases/no_such_table.dat} "no charge table*"
    fails {linearity::read_charges $cases/linearity_garbled.dat} "*line 2*not a pair of numbers"
    fails {linearity::read_charges $cases/linearity_short_row.dat} "*line 2*not 'skew charge'"
    fails {linearity::figures {0 10} {0 0.42}} "no point at the reference skew*"
}
