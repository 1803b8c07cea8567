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
    set out [setting EGRET_OUT]

    # generic gates
    yosys read_slang $design --top $top
    yosys synth -top $top -flatten -noabc
    yosys abc -g cmos2
    yosys opt_clean

    # only NAND, NOR and NOT may be left for the techmap
    yosys tee -q -o [file join $out gates.json] stat -json
    yosys select -assert-none t:* {t:$_NAND_} %d {t:$_NOR_} %d {t:$_NOT_} %d

    # library cells
    yosys techmap -map $techmap \
        -D EGRET_NAND2=[setting EGRET_NAND2] \
        -D EGRET_NOR2=[setting EGRET_NOR2] \
        -D EGRET_NOT=[setting EGRET_NOT]
    yosys opt_clean
    foreach library $libraries {
        yosys read_liberty -lib $library
    }
    yosys hierarchy -check -top $top
    yosys write_verilog -noattr -noexpr -nohex [file join $out mapped.v]
}

# ---------------------------------------------------------------------------
# Equivalence proof
# ---------------------------------------------------------------------------

# The cell modules are built from the Liberty functions (read_liberty
# without -lib), so the proof covers the cells as timed, ties included.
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

    # miter
    yosys design -copy-from gold -as egret_gold egret_gold
    yosys miter -equiv -flatten -make_assert egret_gold egret_gate egret_miter
    yosys hierarchy -top egret_miter
    yosys sat -verify -prove-asserts -show-inputs egret_miter
}

switch -- $action {
    map     { map_design }
    prove   { prove_design }
    default { fail "unknown action $action" }
}
