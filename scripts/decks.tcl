# ============================================================================
# decks.tcl   Shared deck parts and Icarus runs of the commands
# ============================================================================

namespace eval welstep {}

# ------------------------------------------------------------- trim sweep ---
# TRIM[3:0] from the swept source vtrim, as the offset-binary code
# u = t + 8, so that one DC sweep from 0 to 15 visits every trim code
# from -8 to +7. Each bit reaches its pin through 1 kOhm.
proc welstep::trim_sources {start} {
    return "vtrim  code  0  $start
btrim3 s3 0 v = {vddl} * (1 - (floor(v(code)/8 + 1e-3) - 2*floor(v(code)/16 + 1e-3)))
btrim2 s2 0 v = {vddl} * (floor(v(code)/4 + 1e-3) - 2*floor(v(code)/8 + 1e-3))
btrim1 s1 0 v = {vddl} * (floor(v(code)/2 + 1e-3) - 2*floor(v(code)/4 + 1e-3))
btrim0 s0 0 v = {vddl} * (floor(v(code)/1 + 1e-3) - 2*floor(v(code)/2 + 1e-3))
rtrim3 s3 trim3 1k
rtrim2 s2 trim2 1k
rtrim1 s1 trim1 1k
rtrim0 s0 trim0 1k"
}

# ------------------------------------------------------------------ Icarus ---
# Compiles the sources into FOLDER/NAME.vvp and runs it there, its output
# in NAME.log
proc welstep::run_icarus {folder name sources} {
    set image [file join $folder $name.vvp]
    if {[catch {exec iverilog -g2012 -o $image {*}$sources 2>@1} message]} {
        error "iverilog failed on $name: $message"
    }
    set here [pwd]
    cd $folder
    set status [catch {exec vvp -n $name.vvp > $name.log 2>@1} message]
    cd $here
    if {$status} {
        error "vvp failed on $name: $message"
    }
}
