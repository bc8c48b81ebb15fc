# ----------------------------------------------------------------------
# site_probe.tcl -- probe cells for the site width and row height
# ----------------------------------------------------------------------
# Magic script, run by `make site-probe`, which judges the cells with
# signoff's drc check (tests/cases/site_probe.toml).
#   site_probe_N        N = 2, 3, 4 Metal2 tracks: rails, one ptap1 and
#                       one ntap1 segment, NWell, ThickGateOx, DigiBnd
#   inv_hv_no_digibnd   layout/inv_hv.tcl without DigiBnd: NWell rules
#                       at 0.62 and a row of 13 Metal1 tracks
# Environment: PROBE_OUT, the folder for GDS and LEF.

random seed 12345
if {[catch {
    set root [file join [file dirname [file normalize [info script]]] .. ..]
    source [file join $root layout template.tcl]

    # ------------------------------------------------------------------
    # Site width
    # ------------------------------------------------------------------
    foreach tracks {2 3 4} {
        set tpl::site_tracks $tracks
        tpl::begin site_probe_$tracks 1
        tpl::rails
        tpl::rail_pins
        tpl::end $env(PROBE_OUT)
    }
    set tpl::site_tracks 3

    # ------------------------------------------------------------------
    # Row height without DigiBnd
    # ------------------------------------------------------------------
    set tpl::digibnd      0
    set tpl::nw_space_um  0.62
    set tpl::nw_encl_um   0.62
    set tpl::row_tracks   13
    rename tpl::begin tpl::begin_named
    proc tpl::begin {name args} { tpl::begin_named ${name}_no_digibnd {*}$args }
    source [file join $root layout inv_hv.tcl]
    tpl::end $env(PROBE_OUT)
} err]} {
    puts "FULLDIFF-ERROR: [lindex [split $err \n] 0]"
}
quit -noprompt
