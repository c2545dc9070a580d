source [file join [file dirname [info script]] lib pulse.tcl]

# The third edge of the aligned clock and of each leading clock, and a window
# around it that ends long before the clocks fall.
set period [expr {1.0 / 48e6}]
set edge [expr {2e-9 + 2 * $period}]
set start [expr {$edge - 1e-9}]
set stop [expr {$edge + 4e-9}]
set longest 400e-12

if {[catch {
    set table [pulse::read_table [file join $env(SIGNOFF_DIR) pfd_reset.dat]]
    set times [pulse::column $table time]
    set level [expr {[pulse::mean $times [pulse::column $table supply] $start $stop] / 2}]
    foreach name {up_aligned dn_aligned up_ref_lead dn_ref_lead up_fb_lead dn_fb_lead} {
        set pulses($name) [pulse::single $times [pulse::column $table $name] $level high $start $stop]
    }

    set reset [pulse::overlap $pulses(up_aligned) $pulses(dn_aligned)]
    set ref_lead_dn [pulse::reset_only $pulses(up_ref_lead) $pulses(dn_ref_lead) $longest]
    set fb_lead_up [pulse::reset_only $pulses(dn_fb_lead) $pulses(up_fb_lead) $longest]

    puts [format "reset_ps = %.2f" [expr {$reset * 1e12}]]
    puts [format "up_width_ps = %.2f" [expr {[pulse::width $pulses(up_aligned)] * 1e12}]]
    puts [format "dn_width_ps = %.2f" [expr {[pulse::width $pulses(dn_aligned)] * 1e12}]]
    puts [format "ref_lead_up_ps = %.2f" [expr {[pulse::width $pulses(up_ref_lead)] * 1e12}]]
    puts [format "ref_lead_dn_ps = %.2f" [expr {$ref_lead_dn * 1e12}]]
    puts [format "fb_lead_dn_ps = %.2f" [expr {[pulse::width $pulses(dn_fb_lead)] * 1e12}]]
    puts [format "fb_lead_up_ps = %.2f" [expr {$fb_lead_up * 1e12}]]
} message]} {
    puts "Error: $message"
    exit 1
}
