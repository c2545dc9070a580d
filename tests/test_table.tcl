source $root/benches/lib/table.tcl

set cases $root/tests/cases

test read_table_columns {
    set table [table::read_table $cases/pump_waves.dat]
    near [llength [table::column $table time]] 210 0
    near [lindex [table::column $table vctrl] 0] 0.55 1e-12
}

test read_table_other_scale {
    set table [table::read_table $cases/core_sweep.dat]
    near [llength [dict keys $table]] 3 0
}

test read_table_missing {
    fails {table::read_table $cases/no_such_table.dat} "no table*"
}

test read_table_short_row {
    fails {table::read_table $cases/pump_short_row.dat} "*2 fields, not 3"
    fails {table::read_table $cases/core_short_row.dat} "*1 fields, not *"
}

test read_table_nan {
    fails {table::read_table $cases/pump_nan.dat} "*holds 'nan'*"
    fails {table::read_table $cases/pulse_garbled.dat} "*holds 'nan' for up"
}

test read_table_back_in_time {
    fails {table::read_table $cases/table_back_in_time.dat} "*goes back in time*"
}

test read_table_no_header {
    fails {table::read_table $cases/table_no_header.dat} "*header*"
}

test column_missing {
    set table [table::read_table $cases/pulse_pair.dat]
    fails {table::column $table ref} "*no column ref"
}
