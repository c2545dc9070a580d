set work [file join $root build test_filter_ac]
file mkdir $work

# The bench deck on an ideal filter, with the known network's resistor
# replaced where known is given. Returns ngspice's output.
proc filter_ac {r c1 c2 {known 12k}} {
    global root work
    set channel [open $root/benches/filter_ac.sp]
    set deck [read $channel]
    close $channel
    if {![regsub {Rknown known known_c1 12k} $deck "Rknown known known_c1 $known" deck]} {
        error "no known resistor in the deck"
    }
    set ideal ".subckt loop_filter vctrl c1 vss\nR1 vctrl c1 $r\nC1 c1 vss $c1\nC2 vctrl vss $c2\n.ends\n"
    regsub {\.control} $deck "$ideal.control" deck
    set path [file join $work filter_ac.sp]
    set channel [open $path w]
    puts $channel $deck
    close $channel
    if {[catch {exec ngspice -b $path 2>@1} output]} {
        error "ngspice failed: [lindex [split $output \n] end]"
    }
    return $output
}

proc printed {output name} {
    if {![regexp -line "^$name = (\\S+)" $output -> value]} {
        error "no $name"
    }
    return $value
}

# TIME CONSTANT
test filter_ac_known {
    near [printed [filter_ac 10k 20p 1.82p] tau_ns] 200.0 0.02
    near [printed [filter_ac 5k 30p 3p] tau_ns] 150.0 0.02
    near [printed [filter_ac 5k 3p 30p] tau_ns] 15.0 0.002
}

test filter_ac_parts {
    set output [filter_ac 10k 20p 1.82p]
    near [printed $output r_kohm] 10.0 0.001
    near [printed $output c1_pf] 20.0 0.002
    near [printed $output c2_pf] 1.82 0.0002
}

test filter_ac_shunt_does_not_bias {
    near [printed [filter_ac 10k 20p 3.64p] tau_ns] 200.0 0.02
}

test filter_ac_known_network_off {
    set output [filter_ac 10k 20p 1.82p 24k]
    fails {printed $output tau_ns} "no tau_ns"
    if {![string match "*known network read 360*" $output]} {
        error "no report of the known network"
    }
}
