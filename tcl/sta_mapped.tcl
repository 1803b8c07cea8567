# ---------------------------------------------------------------------------
# sta_mapped.tcl  Worst path of a mapped design in OpenSTA
# ---------------------------------------------------------------------------

proc fail {message} {
    puts stderr "sta_mapped.tcl: $message"
    exit 1
}

foreach name {EGRET_LIBERTY EGRET_NETLIST EGRET_TOP EGRET_CLOCK} {
    if {![info exists ::env($name)]} {
        fail "$name is not set"
    }
}
set libraries [split [string trim $::env(EGRET_LIBERTY)] "\n"]
set netlist   $::env(EGRET_NETLIST)
set top       $::env(EGRET_TOP)
set clock     $::env(EGRET_CLOCK)

set period       2.0
set input_delay  0.0
set output_delay 0.0

# design
foreach library $libraries {
    read_liberty $library
}
read_verilog $netlist
link_design $top

# clock on the clock port, or a virtual one for a combinational design
if {$clock eq ""} {
    create_clock -name virtual -period $period
    set clock_name virtual
    set data_inputs [all_inputs]
} else {
    set clock_port [get_ports -quiet $clock]
    if {[llength $clock_port] != 1} {
        fail "clock port $clock is not a port of $top"
    }
    create_clock -name $clock -period $period $clock_port
    set clock_name $clock
    set data_inputs [delete_from_list [all_inputs] $clock_port]
}
if {[llength $data_inputs] > 0} {
    set_input_delay $input_delay -clock $clock_name $data_inputs
}
set_output_delay $output_delay -clock $clock_name [all_outputs]

# check_setup prints a warning for each unconstrained endpoint, unclocked
# register or loop
check_setup -verbose
foreach port [all_outputs] {
    if {[llength [find_timing_paths -path_delay max -to $port]] == 0} {
        fail "output [get_full_name $port] has no constrained path"
    }
}

# register checks
# A pin that is tied to a constant has no check. Every other data pin needs
# setup and hold, and every other set or clear pin recovery and removal,
# because a Liberty file without those groups would leave the pin untimed
# and check_setup silent.
proc check_role {pin delay} {
    set paths [find_timing_paths -path_delay $delay -to $pin]
    if {[llength $paths] == 0} {
        return ""
    }
    return [[lindex $paths 0] check_role]
}

proc tied {pin} {
    return [expr {[sta::pin_sim_logic_value $pin] in {0 1}}]
}

set asynchronous [all_registers -async_pins]
foreach pin $asynchronous {
    if {[tied $pin]} {
        continue
    }
    foreach {delay role} {max recovery min removal} {
        if {[check_role $pin $delay] ne $role} {
            fail "[get_full_name $pin] has no $role check"
        }
    }
}
foreach pin [delete_from_list [all_registers -data_pins] $asynchronous] {
    if {[tied $pin]} {
        continue
    }
    foreach {delay role} {max setup min hold} {
        if {[check_role $pin $delay] ne $role} {
            fail "[get_full_name $pin] has no $role check"
        }
    }
}

# worst path
report_checks -path_delay max -fields {slew cap input_pins} -digits 4
set worst  [lindex [find_timing_paths -path_delay max] 0]
set points [get_property $worst points]
set end    [lindex $points end]
puts [format "egret worst arrival %.4f ns at %s slack %.4f ns" \
          [get_property $end arrival] \
          [get_full_name [get_property $end pin]] \
          [get_property $worst slack]]
