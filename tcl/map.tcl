# ---------------------------------------------------------------------------
# map.tcl  Yosys mapping and equivalence proof of a design
# ---------------------------------------------------------------------------

proc fail {message} {
    puts stderr "map.tcl: $message"
    exit 1
}

proc setting {name} {
    if {![info exists ::env($name)]} {
        fail "$name is not set"
    }
    return $::env($name)
}

set action    [setting EGRET_ACTION]
set design    [setting EGRET_DESIGN]
set top       [setting EGRET_TOP]
set libraries [split [string trim [setting EGRET_LIBERTY]] "\n"]
set techmap   [setting EGRET_TECHMAP]

foreach file [list $design $techmap {*}$libraries] {
    if {![file readable $file]} {
        fail "cannot read $file"
    }
}

# ---------------------------------------------------------------------------
# Mapping
# ---------------------------------------------------------------------------

proc map_design {} {
    global design top libraries techmap
    set out      [setting EGRET_OUT]
    set gates    [setting EGRET_ABC_GATES]
    set keep     [setting EGRET_KEEP]
    set cells    [split [string trim [setting EGRET_CELLS]] "\n"]
    set flops    [split [string trim [setting EGRET_FLOPS]] "\n"]

    # generic gates and flip-flops
    # dfflegalize turns enables, synchronous resets and other flip-flop kinds
    # into logic around the kinds that the uses place, before abc lowers it.
    yosys read_slang $design --top $top
    yosys synth -top $top -flatten -noabc
    set legal {}
    foreach flop $flops {
        lappend legal -cell [lindex [split $flop "\t"] 0] x
    }
    if {[llength $legal] > 0} {
        yosys dfflegalize {*}$legal
    }
    yosys abc -g $gates
    yosys opt_clean

    # only the types of the given uses may be left
    yosys tee -q -o [file join $out gates.json] stat -json
    set others {}
    foreach type $keep {
        lappend others t:$type %d
    }
    yosys select -assert-none t:* {*}$others

    # flip-flops, each use from its own Liberty file
    # dfflibmap legalises every flip-flop of the module, not only the
    # selected ones, so the sets are taken by name before its first call.
    set index 0
    foreach flop $flops {
        yosys select -set egret_flop$index t:[lindex [split $flop "\t"] 0]
        incr index
    }
    set index 0
    foreach flop $flops {
        yosys dfflibmap -liberty [lindex [split $flop "\t"] 1] @egret_flop$index
        incr index
    }

    # library cells
    set defines {}
    foreach use $cells {
        lassign $use gate cell
        lappend defines -D EGRET_$gate=$cell
    }
    yosys techmap -map $techmap {*}$defines
    yosys opt_clean
    yosys select -assert-none {t:$_*}
    foreach library $libraries {
        yosys read_liberty -lib $library
    }
    yosys hierarchy -check -top $top
    yosys write_verilog -noattr -noexpr -nohex [file join $out mapped.v]
}

# ---------------------------------------------------------------------------
# Equivalence proof
# ---------------------------------------------------------------------------

# The cell modules are built from the Liberty functions and ff groups
# (read_liberty without -lib), so the proof covers the cells as timed, ties
# included. async2sync turns the asynchronous resets of both sides into the
# same synchronous model, which the SAT based equiv passes can read.
# Signals are matched by name, so each register must keep its RTL name
# through the mapping. equiv_induct shows that the two sides never diverge
# once the matched signals have agreed for four cycles, and a signal it
# cannot settle stays unproven and fails equiv_status -assert.
proc prove_design {} {
    global design top libraries
    set netlist [setting EGRET_NETLIST]
    if {![file readable $netlist]} {
        fail "cannot read $netlist"
    }

    # reference
    yosys read_slang $design --top $top
    yosys prep -flatten -top $top
    yosys rename $top egret_gold
    yosys design -stash gold

    # mapped netlist
    foreach library $libraries {
        yosys read_liberty $library
    }
    yosys read_verilog $netlist
    yosys hierarchy -check -top $top
    yosys flatten
    yosys rename $top egret_gate

    # matched signals, then each proved from its cone and by induction
    yosys design -copy-from gold -as egret_gold egret_gold
    yosys async2sync
    yosys equiv_make egret_gold egret_gate egret_equiv
    yosys hierarchy -top egret_equiv
    yosys equiv_simple
    yosys equiv_induct
    yosys equiv_status -assert
}

switch -- $action {
    map     { map_design }
    prove   { prove_design }
    default { fail "unknown action $action" }
}
