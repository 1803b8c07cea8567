# ---------------------------------------------------------------------------
# sta_mapped.tcl  Worst path of a mapped design in OpenSTA
# ---------------------------------------------------------------------------

proc fail {message} {
    puts stderr "sta_mapped.tcl: $message"
    exit 1
}

foreach name {EGRET_LIBERTY EGRET_NETLIST EGRET_TOP} {
    if {![info exists ::env($name)]} {
        fail "$name is not set"
    }
}
set libraries [split [string trim $::env(EGRET_LIBERTY)] "\n"]
set netlist   $::env(EGRET_NETLIST)
set top       $::env(EGRET_TOP)

set period       2.0
set input_delay  0.0
set output_delay 0.0

# design
foreach library $libraries {
    read_liberty $library
}
read_verilog $netlist
link_design $top

# every port on one virtual clock
create_clock -name virtual -period $period
set_input_delay  $input_delay  -clock virtual [all_inputs]
set_output_delay $output_delay -clock virtual [all_outputs]

# check_setup prints a warning for each unconstrained endpoint or loop
check_setup -verbose
foreach port [all_outputs] {
    if {[llength [find_timing_paths -path_delay max -to $port]] == 0} {
        fail "output [get_full_name $port] has no constrained path"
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
