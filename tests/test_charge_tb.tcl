set cases $root/tests/cases
set work [file join $root build test_charge_tb]
file mkdir $work

proc simulate {args} {
    global root work
    if {[catch {exec vvp -n $work/charge_tb {*}$args 2>@1} output]} {
        error "vvp failed: [lindex [split $output \n] end-1]"
    }
    return $output
}

proc charges {path} {
    set result {}
    set channel [open $path]
    foreach line [split [string trim [read $channel]] \n] {
        dict set result [lindex $line 0] [lindex $line 1]
    }
    close $channel
    return $result
}

test charge_tb_compiles {
    exec iverilog -g2012 -o $work/charge_tb $root/model/hibpump.sv $root/model/charge_tb.sv
}

# From the tt file at 0.55 V: 41.7395 uA UP and 41.7303 uA DN, a reset of
# 217.6 ps, off less on of 9.9 ps UP and 13.7 ps DN, and 0.09 fC of residue.
test charge_tb_held {
    simulate +params=$cases/model_params_tt.txt +mode=held +skews=$cases/charge_tb_skews.txt +out=$work/held.txt
    set held [charges $work/held.txt]
    near [dict size $held] 3 0
    set up [expr {41.7395e-3 * (217.6 + 9.9)}]
    set dn [expr {41.7303e-3 * (217.6 + 13.7)}]
    near [dict get $held 1000] [expr {$up + 41.7395 - $dn + 0.09}] 0.001
    near [dict get $held -1000] [expr {$up - $dn - 41.7303 + 0.09}] 0.001
    near [dict get $held 0] [expr {$up - $dn + 0.09}] 0.001
}

# vctrl rises through an UP pulse and falls through a DN pulse, and both
# currents rise with vctrl, so the free charge is the larger in both signs.
test charge_tb_free {
    simulate +params=$cases/model_params_tt.txt +mode=free +skews=$cases/charge_tb_skews.txt +out=$work/free.txt
    set free [charges $work/free.txt]
    set held [charges $work/held.txt]
    foreach skew {1000 -1000} {
        set gap [expr {[dict get $free $skew] - [dict get $held $skew]}]
        if {$gap <= 0.01 || $gap > 0.2} {
            error "free less held at $skew ps is $gap fC"
        }
    }
}

test charge_tb_periods {
    simulate +params=$cases/model_params_tt.txt +mode=held +periods=1 +vctrl=0.30 +skews=$cases/charge_tb_skews.txt +out=$work/low.txt
    near [dict get [charges $work/low.txt] 1000] [expr {39.4862e-3 * (1000 + 217.6 + 9.9) - 39.4752e-3 * (217.6 + 13.7) + 0.09}] 0.001
}

test charge_tb_bad_input {
    set good [list +mode=held +skews=$cases/charge_tb_skews.txt +out=$work/bad.txt]
    fails {simulate +params=$cases/no_such_params.txt {*}$good} "vvp failed*"
    fails {simulate {*}$good} "vvp failed*"
    foreach broken {garbled missing unknown nan twice} {
        fails {simulate +params=$cases/model_params_$broken.txt {*}$good} "vvp failed*"
    }
    set params +params=$cases/model_params_tt.txt
    fails {simulate $params +mode=held +skews=$cases/charge_tb_garbled.txt +out=$work/bad.txt} "vvp failed*"
    fails {simulate $params +mode=held +skews=$cases/charge_tb_beyond.txt +out=$work/bad.txt} "vvp failed*"
    fails {simulate $params +mode=held +skews=$cases/no_such_skews.txt +out=$work/bad.txt} "vvp failed*"
    fails {simulate $params +mode=hold +skews=$cases/charge_tb_skews.txt +out=$work/bad.txt} "vvp failed*"
    fails {simulate $params +mode=held +periods=2.5 +skews=$cases/charge_tb_skews.txt +out=$work/bad.txt} "vvp failed*"
    fails {simulate $params +mode=held +vctrl=0.5V +skews=$cases/charge_tb_skews.txt +out=$work/bad.txt} "vvp failed*"
}

# Flat 40 uA into R 10 kOhm, C1 20 pF and C2 2 pF from 0 V. The pump is
# silent for the 50 ns wake, so vctrl crosses 0.35 V at 50 ns plus the
# crossing of I/Ct (t + (R C1 - tau)(1 - exp(-t/tau))), tau = R C1 C2/Ct.
test charge_tb_wake {
    simulate +params=$cases/model_params_flat.txt +mode=wake +vctrl=0 +out=$work/wake.txt
    set channel [open $work/wake.txt]
    set text [read $channel]
    close $channel
    if {![regexp {^wake_ps = (\S+)\s*$} $text -> wake]} {
        error "wake output '$text'"
    }
    set tau [expr {10e3 * 20e-12 * 2e-12 / 22e-12}]
    set low 0.0
    set high 1e-6
    for {set k 0} {$k < 60} {incr k} {
        set t [expr {($low + $high) / 2}]
        set v [expr {40e-6 / 22e-12 * ($t + (10e3 * 20e-12 - $tau) * (1 - exp(-$t / $tau)))}]
        if {$v < 0.35} {set low $t} else {set high $t}
    }
    near $wake [expr {50000 + 1e12 * $low}] 20
}

test charge_tb_wake_bad_input {
    set params +params=$cases/model_params_flat.txt
    fails {simulate $params +mode=wake +target=20 +out=$work/bad.txt} "vvp failed*"
    fails {simulate $params +mode=wake +ref_delay=30000 +out=$work/bad.txt} "vvp failed*"
    fails {simulate $params +mode=wake +ref_delay=late +out=$work/bad.txt} "vvp failed*"
}
