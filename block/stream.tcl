# ----------------------------------------------------------------------
# stream.tcl -- Magic: the routed block's DEF to GDS
# ----------------------------------------------------------------------
# magic -dnull -noconsole -rcfile <kit magicrc> block/stream.tcl, from
# the project's root, after block/route.tcl. Reads the cells' fresh GDS,
# the kit's technology LEF, the committed cell LEF and the block's DEF,
# and writes the block's GDS. Any failure prints one line
# "stream: reason" and exits 1, leaving no GDS.
#
# Settings (environment, for tests):
#   FULLDIFF_BLOCK_OUT        DEF in, GDS out      build/block
#   FULLDIFF_BLOCK_LEF        committed LEF folder lef
#   FULLDIFF_BLOCK_CELLS      cells' fresh GDS     build/gds

# ----------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------
proc setting {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} { return $::env($name) }
    return $default
}

set top       fulldiff_block
set out_dir   [setting FULLDIFF_BLOCK_OUT   build/block]
set lef_dir   [setting FULLDIFF_BLOCK_LEF   lef]
set gds_dir   [setting FULLDIFF_BLOCK_CELLS build/gds]
set def       [file join $out_dir $top.def]
set gds       [file join $out_dir $top.gds]
set tech_lef  $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef

proc fail {msg} {
    puts "stream: $msg"
    exit 1
}

# ----------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------
file delete -force $gds $gds.part
foreach {what f} [list DEF $def "technology LEF" $tech_lef] {
    if {![file isfile $f]} { fail "$what $f is missing" }
}
# cells the DEF places, each with a committed LEF and a fresh GDS
set fh [open $def]; set text [read $fh]; close $fh
if {![regexp {COMPONENTS\s+\d+\s*;(.*?)END COMPONENTS} $text -> components]} {
    fail "$def has no COMPONENTS section"
}
set cells [lmap {whole cell} [regexp -all -inline -line {^\s*-\s+\S+\s+(\S+)} $components] {set cell}]
set cells [lsort -unique $cells]
if {[llength $cells] == 0} { fail "$def places no cell" }
foreach cell $cells {
    foreach f [list [file join $lef_dir $cell.lef] [file join $gds_dir $cell.gds]] {
        if {![file isfile $f]} { fail "$cell: $f is missing" }
    }
}

# ----------------------------------------------------------------------
# Read: cells' GDS as drawn, then LEF, then DEF
# ----------------------------------------------------------------------
# readonly before the cells' GDS: without it Magic redraws the cells from
# its own layers, and the block's copy of a cell differs from the cell's
if {[catch {
    gds readonly true
    gds flatten false
    foreach cell $cells { gds read [file join $gds_dir $cell.gds] }
    # technology LEF before the DEF: without it the routed vias are dropped
    lef read $tech_lef
    foreach cell $cells { lef read [file join $lef_dir $cell.lef] }
    def read $def
} err]} {
    fail "reading failed: [lindex [split $err \n] 0]"
}
if {[lsearch -exact [cellname list allcells] $top] < 0} {
    fail "Magic made no cell $top from $def"
}

# ----------------------------------------------------------------------
# Write
# ----------------------------------------------------------------------
if {[catch {
    load $top
    select top cell
    gds write $gds.part
} err]} {
    fail "writing failed: [lindex [split $err \n] 0]"
}
if {![file isfile $gds.part] || [file size $gds.part] == 0} { fail "Magic wrote no $gds" }
file rename -force $gds.part $gds
puts "stream: $top written: $gds"
exit 0
