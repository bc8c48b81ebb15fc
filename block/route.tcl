# ----------------------------------------------------------------------
# route.tcl -- OpenROAD: floorplan, place and route the row-cell block
# ----------------------------------------------------------------------
# openroad -no_init -exit block/route.tcl, from the project's root.
# Reads the kit's technology LEF and every committed lef/*.lef, so a row
# cell that lands is taken without a change here. Writes DEF, ODB and a
# figures report under the output folder only when every step passed;
# any failure prints one line "route: STEP: reason" and exits 1.
#
# Settings (environment, for tests):
#   FULLDIFF_BLOCK_NETLIST    structural Verilog   block/fulldiff_block.v
#   FULLDIFF_BLOCK_FLOORPLAN  rows and sites       block/floorplan.tcl
#   FULLDIFF_BLOCK_LEF        committed LEF folder lef
#   FULLDIFF_BLOCK_OUT        output folder        build/block

# ----------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------
proc setting {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} { return $::env($name) }
    return $default
}

set top          fulldiff_block
set netlist      [setting FULLDIFF_BLOCK_NETLIST   block/fulldiff_block.v]
set floorplan    [setting FULLDIFF_BLOCK_FLOORPLAN block/floorplan.tcl]
set lef_dir      [setting FULLDIFF_BLOCK_LEF       lef]
set out_dir      [setting FULLDIFF_BLOCK_OUT       build/block]
set sdc          block/fulldiff_block.sdc
set tech_lef     $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
set site         fulldiff_hv_site

# fixed seeds and counts: the same block on every run
set threads      2
set drt_iter     64          ;# detailed-router iterations
set drt_seed     7           ;# detailed-router rip-up order
set grt_iter     50          ;# global-router congestion iterations
set density      0.60        ;# global-placement target density
set nbl_moves    100         ;# cell moves to close nBuLay gaps

# signal routing: Metal2 to Metal4; Metal1 holds the cells and rails
set route_bottom Metal2
set route_top    Metal4

# ----------------------------------------------------------------------
# Failure: one line, no partial output
# ----------------------------------------------------------------------
# OpenROAD's errors carry only their code (DRT-0509); the tool's own
# "[ERROR ...]" line is taken from the step's output instead; a step that
# captures output itself runs untee'd (OpenROAD nests no redirects)
proc step {name body {tee 1}} {
    if {$tee} { utl::teeStringBegin }
    set failed [catch {uplevel 1 $body} msg]
    set output [expr {$tee ? [utl::teeStringEnd] : ""}]
    if {!$failed} { return }
    set line [string trim [lindex [split [string trim $msg] \n] 0]]
    if {[regexp {^[A-Z]+-[0-9]+$} $line]} {
        foreach l [split $output \n] {
            if {[regexp "^\\\[ERROR $line\\\] (.*)" $l -> text]} { set line "$line $text" }
        }
    }
    puts "route: $name: $line"
    exit 1
}

proc fail {name msg} {
    puts "route: $name: $msg"
    exit 1
}

source [file join [file dirname [info script]] nbl.tcl]
source [file join [file dirname [info script]] finish.tcl]

# ----------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------
set outputs {}
foreach ext {def odb rpt} { lappend outputs [file join $out_dir $top.$ext] }
file mkdir $out_dir
foreach f $outputs { file delete -force $f }

foreach {what f} [list "technology LEF" $tech_lef netlist $netlist floorplan $floorplan SDC $sdc] {
    if {![file isfile $f]} { fail inputs "$what $f is missing" }
}
set site_lef [file join $lef_dir $site.lef]
if {![file isfile $site_lef]} { fail inputs "site LEF $site_lef is missing" }
set cell_lefs [lsort [glob -nocomplain -directory $lef_dir *.lef]]
set cell_lefs [lsearch -all -inline -not -exact $cell_lefs $site_lef]
if {[llength $cell_lefs] == 0} { fail inputs "no cell LEF in $lef_dir" }

# floorplan file: core_rows, core_sites, margin_x_sites, margin_y_rows
step floorplan {
    source $floorplan
    foreach v {core_rows core_sites margin_x_sites margin_y_rows} {
        if {![info exists $v] || ![string is integer -strict [set $v]] || [set $v] < 1} {
            error "$floorplan does not set $v to a positive whole number"
        }
    }
}

# ----------------------------------------------------------------------
# Read and link
# ----------------------------------------------------------------------
step read_lef {
    read_lef $tech_lef
    read_lef $site_lef
    foreach f $cell_lefs { read_lef $f }
}
step read_verilog {
    read_verilog $netlist
    link_design $top
}
# constraints: checked against the ports now, used once Liberty exists;
# units set first, because without Liberty OpenSTA reads s and F
step read_sdc {
    set_cmd_units -time ns -capacitance pF
    read_sdc $sdc
}
# every instance needs a master read from LEF
step masters {
    set block [ord::get_db_block]
    foreach inst [$block getInsts] {
        set master [$inst getMaster]
        if {[$master getSite] eq "NULL" && [$master getType] ne "BLOCK"} {
            error "[$inst getName] ([$master getName]) has no site"
        }
    }
    if {[llength [$block getInsts]] == 0} { error "$top has no instance" }
}

# ----------------------------------------------------------------------
# Floorplan: flipped rows on fulldiff_hv_site, tracks at the kit's pitches
# ----------------------------------------------------------------------
step initialize_floorplan {
    set dbu        [[ord::get_db_tech] getDbUnitsPerMicron]
    set site_obj   NULL
    foreach lib [[ord::get_db] getLibs] {
        set s [$lib findSite $site]
        if {$s ne "NULL"} { set site_obj $s }
    }
    if {$site_obj eq "NULL"} { error "site $site is not in $site_lef" }
    set site_w_um  [expr {double([$site_obj getWidth]) / $dbu}]
    set row_h_um   [expr {double([$site_obj getHeight]) / $dbu}]
    set core_x0    [expr {$margin_x_sites * $site_w_um}]
    set core_y0    [expr {$margin_y_rows * $row_h_um}]
    set core_x1    [expr {$core_x0 + $core_sites * $site_w_um}]
    set core_y1    [expr {$core_y0 + $core_rows * $row_h_um}]
    set die_x1     [expr {$core_x1 + $margin_x_sites * $site_w_um}]
    set die_y1     [expr {$core_y1 + $margin_y_rows * $row_h_um}]
    # rows alternate R0 and MX, so neighbouring rows share a rail
    initialize_floorplan -site $site \
        -die_area  [list 0 0 $die_x1 $die_y1] \
        -core_area [list $core_x0 $core_y0 $core_x1 $core_y1]
}

# the technology LEF's pitches and offsets, each layer's own in its
# direction and its neighbour's across; the flow platform's make_tracks
# gives Metal1 0.48 and Metal2 0.42, swapped
step make_tracks {
    foreach {layer     x_pitch y_pitch x_offset y_offset} {
             Metal1    0.48    0.42    0.00     0.00
             Metal2    0.48    0.42    0.00     0.00
             Metal3    0.48    0.42    0.00     0.00
             Metal4    0.48    0.42    0.00     0.00
             Metal5    0.48    0.42    0.00     0.00
             TopMetal1 3.28    3.28    1.64     1.64
             TopMetal2 4.00    4.00    2.00     2.00
    } {
        make_tracks $layer -x_pitch $x_pitch -y_pitch $y_pitch \
            -x_offset $x_offset -y_offset $y_offset
    }
}

step place_pins {
    place_pins -hor_layers Metal3 -ver_layers Metal2 -corner_avoidance 2.0 -min_distance 0.96
}

# ----------------------------------------------------------------------
# Power grid: Metal1 rails under Metal4 straps, VDD and VSS block pins
# ----------------------------------------------------------------------
step pdngen {
    add_global_connection -net VDD -pin_pattern {^VDD$} -power
    add_global_connection -net VSS -pin_pattern {^VSS$} -ground
    global_connect
    set_voltage_domain -power VDD -ground VSS
    define_pdn_grid -name core -pins {Metal4}
    add_pdn_stripe  -grid core -layer Metal1 -width 0.44 -followpins
    add_pdn_stripe  -grid core -layer Metal4 -width 1.20 -spacing 1.68 \
        -pitch 14.40 -offset 2.88 -extend_to_core_ring
    add_pdn_connect -grid core -layers {Metal1 Metal4}
    pdngen
}

# ----------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------
step global_placement {
    global_placement -density $density -skip_io
}
step place_pins_again {
    place_pins -hor_layers Metal3 -ver_layers Metal2 -corner_avoidance 2.0 -min_distance 0.96
}
# one-site gaps break NBL.b between the cells' nBuLay (1.44 < 1.5 um):
# check_placement refuses them inside a row, and nbl::repair closes them
# across two rows that share a VDD rail, which check_placement does not
# see; both stand until fill_hv fills such gaps
step detailed_placement {
    detailed_placement
    optimize_mirroring
}
step nbl_gaps {
    set moves [nbl::repair [ord::get_db_block] $nbl_moves]
    puts "route: nBuLay repair: $moves cells moved"
}
step check_placement {
    check_placement -verbose
}

# ----------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------
step global_route {
    set_routing_layers -signal $route_bottom-$route_top
    global_route -congestion_iterations $grt_iter
}
step detailed_route {
    set_thread_count $threads
    set drc_rpt [file join $out_dir $top.drc.rpt]
    file delete -force $drc_rpt
    detailed_route -droute_end_iter $drt_iter -or_seed $drt_seed \
        -output_drc $drc_rpt -verbose 0
}

# ----------------------------------------------------------------------
# Routed: no detailed-router violation, no unrouted net
# ----------------------------------------------------------------------
step violations {
    finish::violations $drc_rpt [drt::detailed_route_num_drvs]
}
step open_nets {
    set open [finish::open_nets [ord::get_db_block]]
    if {[llength $open] > 0} {
        error "[llength $open] nets left unrouted: [lrange $open 0 4]"
    }
}

# ----------------------------------------------------------------------
# Figures: name = value lines for doc/block.md
# ----------------------------------------------------------------------
step figures {
    set block  [ord::get_db_block]
    set dbu    [$block getDbUnitsPerMicron]
    set die    [$block getDieArea]
    set core   [$block getCoreArea]
    set die_w  [expr {double([$die dx]) / $dbu}]
    set die_h  [expr {double([$die dy]) / $dbu}]
    set core_a [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]
    set cell_a 0.0
    array set count {}
    foreach inst [$block getInsts] {
        set m [$inst getMaster]
        set cell_a [expr {$cell_a + double([$m getWidth]) * [$m getHeight] / $dbu / $dbu}]
        incr count([$m getName])
    }
    with_output_to_variable wl { report_wire_length -summary -detailed_route }
    set layers {}
    set wire_um 0.0
    foreach line [split $wl \n] {
        if {[regexp {^(\S+)\s+([0-9.]+)um\s+[0-9]+%$} $line -> layer um]} {
            lappend layers $layer $um
            set wire_um [expr {$wire_um + $um}]
        }
    }
    if {[llength $layers] == 0} { error "report_wire_length gave no layer line" }
    set rows [llength [$block getRows]]
    set rpt  [file join $out_dir $top.rpt.part]
    set fh   [open $rpt w]
    puts $fh "# $top -- figures written by block/route.tcl"
    puts $fh [format "%-22s = %.2f x %.2f" die_um $die_w $die_h]
    puts $fh [format "%-22s = %.2f" die_area_um2 [expr {$die_w * $die_h}]]
    puts $fh [format "%-22s = %.2f" core_area_um2 $core_a]
    puts $fh [format "%-22s = %d" rows $rows]
    puts $fh [format "%-22s = %d" cells [llength [$block getInsts]]]
    foreach m [lsort [array names count]] {
        puts $fh [format "%-22s = %d" cells_$m $count($m)]
    }
    puts $fh [format "%-22s = %.2f" cell_area_um2 $cell_a]
    puts $fh [format "%-22s = %.1f" utilisation_pct [expr {100.0 * $cell_a / $core_a}]]
    puts $fh [format "%-22s = %d" nets [llength [$block getNets]]]
    puts $fh [format "%-22s = %d" block_pins [llength [$block getBTerms]]]
    puts $fh [format "%-22s = %.2f" wire_um $wire_um]
    foreach {layer um} $layers {
        puts $fh [format "%-22s = %.2f" wire_um_$layer $um]
    }
    close $fh
} 0

# ----------------------------------------------------------------------
# Outputs: written last, moved into place together
# ----------------------------------------------------------------------
step write {
    write_def [file join $out_dir $top.def.part]
    write_db  [file join $out_dir $top.odb.part]
    foreach f $outputs { file rename -force $f.part $f }
}
puts "route: $top placed and routed: [join $outputs {, }]"
