# ----------------------------------------------------------------------
# draw_cell.tcl -- ASCII drawing of a cell from its Magic files
# ----------------------------------------------------------------------
# usage: tclsh doc/draw_cell.tcl MAG_FOLDER CELL > drawing.txt
# Coordinates are held in integer nm, so grid tests are exact.

# ----------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------
set pitch_x_nm    60
set pitch_y_nm    120
set margin_y_nm   500
set ruler_every   5

# layer char and priority (lower wins); contacts come from the suffix rule
set layer_map {
    metal1      {=  1}
    poly        {|  2}
    hvnmos      {#  3}
    hvpmos      {#  3}
    hvndiff     {n  4}
    hvpdiff     {p  5}
    hvptapdiff  {t  6}
    hvntapdiff  {T  7}
    nwell       {.  8}
    checkpaint  {"" 99}
    digisub     {"" 99}
}
set legend {
    X  "contact (layer name ending in c, cont, via1)"
    =  "metal1"
    |  "poly"
    #  "hvnmos / hvpmos gate"
    n  "hvndiff"
    p  "hvpdiff"
    t  "hvptapdiff"
    T  "hvntapdiff"
    .  "nwell"
}

# ----------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------
proc fail {message} {
    puts stderr "draw_cell: $message"
    exit 1
}

proc is_int {args} {
    foreach value $args {
        if {![string is integer -strict $value]} { return 0 }
    }
    return 1
}

# char and priority of a layer, or {} when unknown
proc layer_style {layer} {
    global layer_map
    if {[regexp {(c|cont|via1)$} $layer]} { return {X 0} }
    if {[dict exists $layer_map $layer]} { return [dict get $layer_map $layer] }
    return {}
}

# apply transform {a b c d e f} to point x y
proc apply_transform {t x y} {
    lassign $t a b c d e f
    return [list [expr {$a*$x + $b*$y + $c}] [expr {$d*$x + $e*$y + $f}]]
}

# compose parent transform p with child transform q (p after q)
proc compose {p q} {
    lassign $p a1 b1 c1 d1 e1 f1
    lassign $q a2 b2 c2 d2 e2 f2
    return [list [expr {$a1*$a2 + $b1*$d2}] [expr {$a1*$b2 + $b1*$e2}] \
                 [expr {$a1*$c2 + $b1*$f2 + $c1}] \
                 [expr {$d1*$a2 + $e1*$d2}] [expr {$d1*$b2 + $e1*$e2}] \
                 [expr {$d1*$c2 + $e1*$f2 + $f1}]]
}

proc transform_box {t x0 y0 x1 y1} {
    lassign [apply_transform $t $x0 $y0] ax ay
    lassign [apply_transform $t $x1 $y1] bx by
    return [list [expr {min($ax,$bx)}] [expr {min($ay,$by)}] \
                 [expr {max($ax,$bx)}] [expr {max($ay,$by)}]]
}

# ----------------------------------------------------------------------
# Reader: one .mag file, recursing into its uses
# ----------------------------------------------------------------------
# Appends {layer x0 y0 x1 y1} in top-cell nm to ::shapes; the top cell
# (depth 0) also fills ::labels and ::fixed_bbox_nm.
proc read_cell {folder cell to_top depth} {
    set path [file join $folder $cell.mag]
    if {![file isfile $path]} { fail "missing cell file $path" }
    if {$depth > 20} { fail "use nesting deeper than 20 at $cell" }
    set channel [open $path r]
    set lines [split [read $channel] "\n"]
    close $channel

    set unit_nm 10
    set section header
    set number  0
    set uses    {}
    foreach line $lines {
        incr number
        set where "$path:$number"
        set line [string trim $line]
        if {$line eq ""} { continue }
        if {[regexp {^<<\s*(\S+)\s*>>$} $line -> section]} { continue }
        if {[lindex $line 0] eq "use"} {
            if {[llength $line] < 3} { fail "$where: bad use line" }
            lappend uses [list [lindex $line 1] {1 0 0 0 1 0}]
            set section use
            continue
        }
        set fields [split [regsub -all {\s+} $line " "] " "]
        set keyword [lindex $fields 0]
        switch -- $section {
            header {
                switch -- $keyword {
                    magic - tech - timestamp {}
                    magscale {
                        lassign $fields - numerator denominator
                        if {![is_int $numerator $denominator]} { fail "$where: bad magscale" }
                        set unit_nm [expr {10 * $numerator / $denominator}]
                    }
                    default { fail "$where: cannot parse header line '$line'" }
                }
            }
            use {
                switch -- $keyword {
                    timestamp - box {}
                    transform {
                        if {[llength $fields] != 7 || ![is_int {*}[lrange $fields 1 end]]} {
                            fail "$where: bad transform"
                        }
                        # offsets c f scale from parent units to nm
                        lassign [lrange $fields 1 end] a b c d e f
                        set t [list $a $b [expr {$c*$unit_nm}] $d $e [expr {$f*$unit_nm}]]
                        lset uses end 1 $t
                    }
                    default { fail "$where: cannot parse use line '$line'" }
                }
            }
            labels {
                switch -- $keyword {
                    port {}
                    rlabel {
                        lassign $fields - layer x0 y0 x1 y1 rotation
                        set name [join [lrange $fields 7 end] " "]
                        if {$name eq "" || ![is_int $x0 $y0 $x1 $y1]} { fail "$where: bad rlabel" }
                        if {$depth == 0} {
                            lappend ::labels [list $name $layer \
                                {*}[lmap v [list $x0 $y0 $x1 $y1] {expr {$v*$unit_nm}}]]
                        }
                    }
                    default { fail "$where: cannot parse label line '$line'" }
                }
            }
            properties {
                if {$keyword ne "string"} { fail "$where: cannot parse property line '$line'" }
                if {$depth == 0 && [lindex $fields 1] eq "FIXED_BBOX"} {
                    set box [lrange $fields 2 end]
                    if {[llength $box] != 4 || ![is_int {*}$box]} { fail "$where: bad FIXED_BBOX" }
                    set ::fixed_bbox_nm [lmap v $box {expr {$v*$unit_nm}}]
                }
            }
            end { fail "$where: text after << end >>" }
            default {
                # any other section is a paint layer
                lassign $fields - x0 y0 x1 y1
                if {$keyword ne "rect" || [llength $fields] != 5 || ![is_int $x0 $y0 $x1 $y1]} {
                    fail "$where: cannot parse layer line '$line'"
                }
                set box [lmap v [list $x0 $y0 $x1 $y1] {expr {$v*$unit_nm}}]
                lappend ::shapes [list $section {*}[transform_box $to_top {*}$box]]
            }
        }
    }
    foreach use $uses {
        lassign $use child t
        if {![file isfile [file join $folder $child.mag]]} {
            fail "missing subcell file [file join $folder $child.mag] (used by $cell)"
        }
        read_cell $folder $child [compose $to_top $t] [expr {$depth + 1}]
    }
}

# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------
if {$argc != 2} { fail "usage: tclsh doc/draw_cell.tcl MAG_FOLDER CELL" }
lassign $argv folder cell
if {![file isdirectory $folder]} { fail "missing folder $folder" }
set shapes {}
set labels {}
read_cell $folder $cell {1 0 0 0 1 0} 0
if {![info exists fixed_bbox_nm]} { fail "no FIXED_BBOX in $cell.mag" }
lassign $fixed_bbox_nm left_nm bottom_nm right_nm top_nm
set height_nm [expr {$top_nm - $bottom_nm}]

# grid: column j centre = left + pitch/2 + j*pitch, row k centre = bottom + k*pitch
set columns   [expr {($right_nm - $left_nm) / $pitch_x_nm}]
set row_low   [expr {-((  $margin_y_nm) / $pitch_y_nm)}]
set row_high  [expr {($height_nm + $margin_y_nm) / $pitch_y_nm}]
set edge_rows [list 0 [expr {round(double($height_nm) / $pitch_y_nm)}]]

# ----------------------------------------------------------------------
# Paint: keep the lowest priority number per grid cell
# ----------------------------------------------------------------------
set unknown {}
foreach shape $shapes {
    lassign $shape layer x0 y0 x1 y1
    set style [layer_style $layer]
    if {$style eq ""} { dict incr unknown $layer; continue }
    lassign $style char priority
    if {$char eq ""} { continue }
    # half-open [x0,x1): first/last centre inside, ceil via floor of negation
    set half_nm [expr {$pitch_x_nm / 2}]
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
proc um {nm} { return [format %.2f [expr {$nm / 1000.0}]] }
puts "# $cell drawing -- generated by 'tclsh [info script] $folder $cell'; do not edit"
puts "# scale: x [um $pitch_x_nm] um per character, y [um $pitch_y_nm] um per line; top line = highest y"
puts "# window: x [um $left_nm] .. [um $right_nm] um, y [um [expr {$bottom_nm + $row_low*$pitch_y_nm}]]\
      .. [um [expr {$bottom_nm + $row_high*$pitch_y_nm}]] um (line centres); '-' marks the cell edges"
puts ""
for {set k $row_high} {$k >= $row_low} {incr k -1} {
    set y_nm [expr {$bottom_nm + $k*$pitch_y_nm}]
    set edge [expr {$k in $edge_rows}]
    set value [expr {($edge || $k % $ruler_every == 0) ? [um $y_nm] : ""}]
    set row [format "%6s %s" $value [expr {$edge ? "-" : "|"}]]
    for {set j 0} {$j < $columns} {incr j} {
        append row [expr {[info exists grid($j,$k)] ? [lindex $grid($j,$k) 0] : " "}]
    }
    puts [string trimright $row]
}
puts ""
puts "# legend"
foreach {char meaning} $legend { puts [format "#   %s  %s" $char $meaning] }
puts [format "#   %s  %s" "(space)" "none"]
puts ""
puts "# cell size: [um [expr {$right_nm - $left_nm}]] x [um $height_nm] um (FIXED_BBOX)"
puts ""
puts "# labels (name, layer, box x0 y0 x1 y1 in um)"
foreach label $labels {
    lassign $label name layer x0 y0 x1 y1
    puts [format "#   %-6s %-8s %6s %6s %6s %6s" $name $layer [um $x0] [um $y0] [um $x1] [um $y1]]
}
