# Magic's resistance network of one flat cell, for doc/rc/ota_rc.py
# RC_GDS, RC_CELL, RC_STYLE (empty for the tech file's default) and RC_OUT come from the environment.

crashbackups stop
if {[catch {
    drc off
    gds read $env(RC_GDS)
    if {[cellname list exists $env(RC_CELL)] eq 0} { error "no cell $env(RC_CELL) in $env(RC_GDS)" }
    load $env(RC_CELL)
    select top cell
    expand
    port makeall

    # extraction
    if {$env(RC_STYLE) ne ""} { extract style $env(RC_STYLE) }
    extract style
    extract do local
    extract all

    # every resistor is kept, and ota_rc.py reduces the network
    extresist threshold 0
    extresist tolerance 1e-6
    extresist all

    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice extresist on
    ext2spice -o $env(RC_OUT)
} problem]} { puts "Error: $problem" } else { puts "\nSCRIPT FINISHED" }
quit -noprompt
