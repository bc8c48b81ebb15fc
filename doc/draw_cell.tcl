# ----------------------------------------------------------------------
# draw_cell.tcl -- ASCII drawing of a cell from its Magic files
# ----------------------------------------------------------------------
# usage: tclsh doc/draw_cell.tcl MAG_FOLDER CELL > drawing.txt
# Coordinates are held in integer nm, so grid tests are exact.

# ----------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------
set pitch_x_nm   60
set pitch_y_nm   120
set margin_y_nm  500
set ruler_every  5

# layer -> {char priority meaning}; lower priority wins, "" is not drawn
set layer_map {
    contact     {X   0 "contact (layer name ending in c, cont, via1)"}
    metal1      {=   1 "metal1"}
    poly        {|   2 "poly"}
    hvnmos      {#   3 "hvnmos / hvpmos gate"}
    hvpmos      {#   3 ""}
    hvndiff     {n   4 "hvndiff"}
    hvpdiff     {p   5 "hvpdiff"}
    hvptapdiff  {t   6 "hvptapdiff"}
    hvntapdiff  {T   7 "hvntapdiff"}
    nwell       {.   8 "nwell"}
    checkpaint  {"" 99 ""}
    digisub     {"" 99 ""}
}

# ----------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------
proc fail {message} {
    puts stderr "draw_cell: $message"
    exit 1
}

proc um {nm} { return [format %.2f [expr {$nm / 1000.0}]] }

# style of a layer, or {} when unknown
proc layer_style {layer} {
    if {[regexp {(c|cont|via1)$} $layer]} { set layer contact }
    if {[dict exists $::layer_map $layer]} { return [dict get $::layer_map $layer] }
    return {}
}

# ----------------------------------------------------------------------
# Reader: one .mag file and its uses
# ----------------------------------------------------------------------
# Returns {layer x0 y0 x1 y1} shapes in the cell's own nm; the top cell
# (depth 0) also fills ::labels and ::fixed_bbox_nm.
proc read_cell {folder cell depth} {
    set path [file join $folder $cell.mag]
    if {![file isfile $path]} { fail "missing [expr {$depth ? "subcell" : "cell"}] file $path" }
    if {$depth > 20} { fail "use nesting deeper than 20 at $cell" }
    set channel [open $path r]
    set lines [split [read $channel] "\n"]
    close $channel

    set int      {(-?\d+)}
    set box_re   "$int $int $int $int"
    # lines read but not used, per non-layer section
    set skipped  {header {^(magic|tech \S+|timestamp \d+)$} use {^(timestamp \d+|box( -?\d+){4})$}
                  labels {^port } properties {^string \S+}}
    set unit_nm  10
    set section  header
    set number   0
    set shapes   {}
    set uses     {}
    foreach line $lines {
        incr number
        set where "$path:$number"
        set text  [join [regexp -all -inline {\S+} $line] " "]
        if {$text eq "" || [regexp {^<< (\S+) >>$} $text -> section]} { continue }
        if {[regexp {^use (\S+) \S+( \S+)?$} $text -> child]} {
            lappend uses [list $child {1 0 0 0 1 0}]
            set section use
        } elseif {$section eq "header" && [regexp {^magscale (\d+) ([1-9]\d*)$} $text -> num den]} {
            # a unit must be whole nm, so grid tests stay exact
            if {10 * $num % $den} { fail "$where: magscale $num $den is not whole nm" }
            set unit_nm [expr {10 * $num / $den}]
        } elseif {$section eq "use" && [regexp "^transform $box_re $int $int\$" $text -> a b c d e f]} {
            # offsets are in this (parent) file's units
            lset uses end 1 [list $a $b [expr {$c*$unit_nm}] $d $e [expr {$f*$unit_nm}]]
        } elseif {$section eq "labels"
                  && [regexp "^rlabel (\\S+) $box_re \\S+ (.+)\$" $text -> layer x0 y0 x1 y1 name]} {
            set box [lmap v [list $x0 $y0 $x1 $y1] {expr {$v*$unit_nm}}]
            if {$depth == 0} { lappend ::labels [list $name $layer {*}$box] }
        } elseif {$section eq "properties"
                  && [regexp "^string FIXED_BBOX $box_re\$" $text -> x0 y0 x1 y1]} {
            if {$depth == 0} { set ::fixed_bbox_nm [lmap v [list $x0 $y0 $x1 $y1] {expr {$v*$unit_nm}}] }
        } elseif {[dict exists $skipped $section]} {
            if {![regexp [dict get $skipped $section] $text] || [regexp {^string FIXED_BBOX} $text]} {
                fail "$where: cannot parse line in << $section >>: '$line'"
            }
        } elseif {$section ne "end" && [regexp "^rect $box_re\$" $text -> x0 y0 x1 y1]} {
            # any other section is a paint layer
            lappend shapes [list $section {*}[lmap v [list $x0 $y0 $x1 $y1] {expr {$v*$unit_nm}}]]
        } else {
            fail "$where: cannot parse line in << $section >>: '$line'"
        }
    }
    # place subcell shapes: x' = a*x + b*y + c, y' = d*x + e*y + f
    foreach use $uses {
        lassign $use child transform
        lassign $transform a b c d e f
        foreach shape [read_cell $folder $child [expr {$depth + 1}]] {
            lassign $shape layer x0 y0 x1 y1
            set ax [expr {$a*$x0 + $b*$y0 + $c}]; set ay [expr {$d*$x0 + $e*$y0 + $f}]
            set bx [expr {$a*$x1 + $b*$y1 + $c}]; set by [expr {$d*$x1 + $e*$y1 + $f}]
            lappend shapes [list $layer [expr {min($ax,$bx)}] [expr {min($ay,$by)}] \
                                        [expr {max($ax,$bx)}] [expr {max($ay,$by)}]]
        }
    }
    return $shapes
}

# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------
if {$argc != 2} { fail "usage: tclsh doc/draw_cell.tcl MAG_FOLDER CELL" }
lassign $argv folder cell
if {![file isdirectory $folder]} { fail "missing folder $folder" }
set labels {}
set shapes [read_cell $folder $cell 0]
if {![info exists fixed_bbox_nm]} { fail "no FIXED_BBOX in $cell.mag" }
lassign $fixed_bbox_nm left_nm bottom_nm right_nm top_nm
set height_nm [expr {$top_nm - $bottom_nm}]

# column j centre = left + pitch/2 + j*pitch; row k centre = bottom + k*pitch
set half_nm   [expr {$pitch_x_nm / 2}]
set columns   [expr {($right_nm - $left_nm) / $pitch_x_nm}]
set row_low   [expr {-($margin_y_nm / $pitch_y_nm)}]
set row_high  [expr {($height_nm + $margin_y_nm) / $pitch_y_nm}]
set edge_rows [list 0 [expr {round(double($height_nm) / $pitch_y_nm)}]]

# ----------------------------------------------------------------------
# Paint: keep the lowest priority per grid cell
# ----------------------------------------------------------------------
set unknown {}
foreach shape $shapes {
    lassign $shape layer x0 y0 x1 y1
    set style [layer_style $layer]
    if {$style eq ""} { dict incr unknown $layer; continue }
    lassign $style char priority
    if {$char eq ""} { continue }
    # centres inside half-open [x0,x1); ceil(n/p) written as -((-n)/p)
    set j0 [expr {-(($left_nm + $half_nm - $x0) / $pitch_x_nm)}]
    set j1 [expr {-(($left_nm + $half_nm - $x1) / $pitch_x_nm) - 1}]
    set k0 [expr {-(($bottom_nm - $y0) / $pitch_y_nm)}]
    set k1 [expr {-(($bottom_nm - $y1) / $pitch_y_nm) - 1}]
    for {set k [expr {max($k0,$row_low)}]} {$k <= min($k1,$row_high)} {incr k} {
        for {set j [expr {max($j0,0)}]} {$j <= min($j1,$columns-1)} {incr j} {
            if {![info exists grid($j,$k)] || $priority < [lindex $grid($j,$k) 1]} {
                set grid($j,$k) $style
            }
        }
    }
}
dict for {layer count} $unknown {
    puts stderr "draw_cell: warning: unknown layer '$layer' ($count rects) not drawn"
}

# ----------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------
puts "# $cell drawing -- generated by 'tclsh [info script] $folder $cell'; do not edit"
puts "# scale: x [um $pitch_x_nm] um per character, y [um $pitch_y_nm] um per line; top line = highest y"
puts "# window: x [um $left_nm] .. [um $right_nm] um, y [um [expr {$bottom_nm + $row_low*$pitch_y_nm}]]\
      .. [um [expr {$bottom_nm + $row_high*$pitch_y_nm}]] um (line centres); '-' marks the cell edges"
puts ""
for {set k $row_high} {$k >= $row_low} {incr k -1} {
    set edge  [expr {$k in $edge_rows}]
    set value ""
    if {$edge || $k % $ruler_every == 0} { set value [um [expr {$bottom_nm + $k*$pitch_y_nm}]] }
    set row [format "%6s %s" $value [expr {$edge ? "-" : "|"}]]
    for {set j 0} {$j < $columns} {incr j} {
        append row [expr {[info exists grid($j,$k)] ? [lindex $grid($j,$k) 0] : " "}]
    }
    puts [string trimright $row]
}
puts ""
puts "# legend"
dict for {layer style} $layer_map {
    lassign $style char priority meaning
    if {$meaning ne ""} { puts [format "#   %-7s %s" $char $meaning] }
}
puts [format "#   %-7s %s" "(space)" "none"]
puts ""
puts "# cell size: [um [expr {$right_nm - $left_nm}]] x [um $height_nm] um (FIXED_BBOX)"
puts ""
puts "# labels (name, layer, box x0 y0 x1 y1 in um)"
foreach label $labels {
    lassign $label name layer x0 y0 x1 y1
    puts [format "#   %-6s %-8s %6s %6s %6s %6s" $name $layer [um $x0] [um $y0] [um $x1] [um $y1]]
}
