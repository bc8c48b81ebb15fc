# ----------------------------------------------------------------------
# site_probe.tcl -- tapped probe cells that measure the site width
# ----------------------------------------------------------------------
# Magic script: draws site_probe_N for N = 2, 3 and 4 Metal2 tracks,
# each holding only the rails, one ptap1 and one ntap1 segment, with the
# template's NWell, ThickGateOx and DigiBnd. Run by `make site-probe`,
# which then judges them with signoff's drc and abutment checks.
# Environment: PROBE_OUT, the folder for GDS and LEF.

random seed 12345
if {[catch {
    source [file join [file dirname [file normalize [info script]]] .. .. layout template.tcl]
    foreach tracks {2 3 4} {
        set tpl::site_tracks $tracks
        tpl::begin site_probe_$tracks 1
        tpl::rails
        tpl::rail_pins
        tpl::end $env(PROBE_OUT)
    }
} err]} {
    puts "FULLDIFF-ERROR: [lindex [split $err \n] 0]"
}
quit -noprompt
