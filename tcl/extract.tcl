# ---------------------------------------------------------------------------
# extract.tcl  Flat C and RC netlists of one kit cell
# ---------------------------------------------------------------------------

proc fail {message} {
    puts stderr "extract.tcl: $message"
    exit 1
}

foreach name {EGRET_CELL EGRET_MAG EGRET_OUT} {
    if {![info exists env($name)]} {
        fail "$name is not set"
    }
}
set cell $env(EGRET_CELL)
set mag  $env(EGRET_MAG)
set out  $env(EGRET_OUT)

# Magic takes a missing file from its search path, which holds the kit's
# own copy, so a missing layout is stopped here.
if {![file readable $mag]} {
    fail "cannot read $mag for $cell"
}

# An error inside a script leaves Magic at its prompt, which exits 0 on the
# closed input, so every error is turned into a failing exit status.
if {[catch {
    load $mag
    select top cell

    # Extraction
    extract do capacitance
    extract do coupling
    extract do resistance
    extract do adjust
    extract do local
    extract all

    # C view
    ext2spice format ngspice
    ext2spice subcircuit top on
    ext2spice hierarchy off
    ext2spice scale off
    ext2spice cthresh 0
    ext2spice rthresh 0
    ext2spice -o [file join $out c.spice]

    # RC view
    extresist tolerance 10
    extresist all
    ext2spice extresist on
    ext2spice -o [file join $out rc.spice]
} message]} {
    fail "$cell: $message"
}

quit -noprompt
