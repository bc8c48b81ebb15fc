# ----------------------------------------------------------------------
# liberty.tcl -- read Liberty groups, attributes and tables
# ----------------------------------------------------------------------
# Sourced by tcl/specify.tcl and by tests. Errors are raised as one line
# "liberty: ..." with the error code LIBERTY.
#
#   liberty::parse TEXT                  the top group as a node
#   liberty::groups NODE TYPE ?NAME?     child groups of a type
#   liberty::attr NODE NAME              value of a simple attribute
#   liberty::table NODE                  {index_1 index_2 rows} of a table
#
# A node is a dict: type, name (first argument), args, attrs (list of
# name and value, repeats kept) and groups (child nodes in order).

package provide liberty 1.0

namespace eval liberty {}

proc liberty::fail {msg} {
    return -code error -errorcode LIBERTY "liberty: $msg"
}

# ----------------------------------------------------------------------
# Tokens
# ----------------------------------------------------------------------
# Comments and line continuations go; strings keep their quotes.
proc liberty::tokens {text} {
    regsub -all {/\*.*?\*/} $text " " text
    if {[string first "/*" $text] >= 0} {
        fail "a comment is not closed"
    }
    regsub -all {\\\n} $text " " text
    set tokens {}
    set pattern {"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+|"}
    foreach token [regexp -all -inline $pattern $text] {
        if {$token eq "\""} {
            fail "a string is not closed"
        }
        lappend tokens $token
    }
    return $tokens
}

proc liberty::unquote {token} {
    if {[string index $token 0] eq "\"" && [string index $token end] eq "\""} {
        return [string range $token 1 end-1]
    }
    return $token
}

# ----------------------------------------------------------------------
# Parse
# ----------------------------------------------------------------------
proc liberty::parse {text} {
    variable toks
    variable pos
    set toks [tokens $text]
    set pos 0
    if {![llength $toks]} {
        fail "the text is empty"
    }
    set node [statement]
    if {![dict exists $node groups]} {
        fail "the text does not start with a group"
    }
    if {$pos < [llength $toks]} {
        fail "text follows the top group: \"[lindex $toks $pos]\""
    }
    return $node
}

proc liberty::next {} {
    variable toks; variable pos
    if {$pos >= [llength $toks]} {
        fail "the text ends inside a statement"
    }
    set token [lindex $toks $pos]
    incr pos
    return $token
}

proc liberty::peek {} {
    variable toks; variable pos
    return [lindex $toks $pos]
}

proc liberty::expect {want} {
    set token [next]
    if {$token ne $want} {
        fail "expected \"$want\", found \"$token\""
    }
}

# One statement: a simple attribute (kind attr), a complex attribute
# (kind complex) or a group (a node)
proc liberty::statement {} {
    set name [next]
    if {$name in {( ) \{ \} : ; ,}} {
        fail "expected a name, found \"$name\""
    }
    set token [next]
    if {$token eq ":"} {
        set value [next]
        # values such as "1 + 2" are not used here; one token only
        if {[peek] eq ";"} { next }
        return [dict create kind attr name $name value [unquote $value]]
    }
    if {$token ne "("} {
        fail "after \"$name\", expected \":\" or \"(\", found \"$token\""
    }
    set args {}
    while {[set token [next]] ne ")"} {
        if {$token eq ","} { continue }
        lappend args [unquote $token]
    }
    if {[peek] eq "\{"} {
        next
        set node [dict create kind group type $name name [lindex $args 0] \
            args $args attrs {} groups {}]
        while {[peek] ne "\}"} {
            set child [statement]
            switch -- [dict get $child kind] {
                group   { dict lappend node groups $child }
                attr    { dict lappend node attrs [dict get $child name] [dict get $child value] }
                complex { dict lappend node attrs [dict get $child name] [dict get $child args] }
            }
        }
        next
        return $node
    }
    if {[peek] eq ";"} { next }
    return [dict create kind complex name $name args $args]
}

# ----------------------------------------------------------------------
# Queries
# ----------------------------------------------------------------------
proc liberty::groups {node type {name ""}} {
    set found {}
    foreach group [dict get $node groups] {
        if {[dict get $group type] ne $type} { continue }
        if {$name ne "" && [dict get $group name] ne $name} { continue }
        lappend found $group
    }
    return $found
}

# the one group of a type and name; none or several is an error
proc liberty::group {node type {name ""}} {
    set found [groups $node $type $name]
    set label [string trim "$type $name"]
    if {![llength $found]} {
        fail "[dict get $node type] [dict get $node name] has no group $label"
    }
    if {[llength $found] > 1} {
        fail "[dict get $node type] [dict get $node name] has [llength $found] groups $label"
    }
    return [lindex $found 0]
}

proc liberty::attr {node name} {
    set values {}
    foreach {key value} [dict get $node attrs] {
        if {$key eq $name} { lappend values $value }
    }
    if {[llength $values] != 1} {
        fail "[dict get $node type] [dict get $node name] has [llength $values]\
            attributes $name, not 1"
    }
    return [lindex $values 0]
}

# index_1, index_2 and the rows of values, every entry a number and
# the rows as long as index_2
proc liberty::table {node} {
    set index_1 [numbers [lindex [attr $node index_1] 0] "index_1"]
    set index_2 [numbers [lindex [attr $node index_2] 0] "index_2"]
    set rows {}
    foreach row [attr $node values] {
        set values [numbers $row "values"]
        if {[llength $values] != [llength $index_2]} {
            fail "[dict get $node type]: a row of [llength $values] values for\
                [llength $index_2] points of index_2"
        }
        lappend rows $values
    }
    if {[llength $rows] != [llength $index_1]} {
        fail "[dict get $node type]: [llength $rows] rows for [llength $index_1]\
            points of index_1"
    }
    return [list $index_1 $index_2 $rows]
}

proc liberty::numbers {text what} {
    set values {}
    foreach item [split $text ,] {
        set item [string trim $item]
        if {![string is double -strict $item]} {
            fail "$what holds \"$item\", not a number"
        }
        lappend values $item
    }
    return $values
}

# ----------------------------------------------------------------------
# Lookup
# ----------------------------------------------------------------------
# Value of table KIND (cell_rise, rise_transition, ...) of the timing
# group from RELATED to OUTPUT of CELL, at TRANSITION and LOAD in the
# library's units, by bilinear interpolation inside the grid only
# (char::interpolate, which must be loaded).
proc liberty::lookup {library cell related output kind transition load} {
    set node [group $library cell $cell]
    set pin  [group $node pin $output]
    set found {}
    foreach timing [groups $pin timing] {
        if {[attr $timing related_pin] eq $related} { lappend found $timing }
    }
    if {[llength $found] != 1} {
        fail "cell $cell has [llength $found] timing groups from $related to $output, not 1"
    }
    lassign [table [group [lindex $found 0] $kind]] xs ys rows
    return [::char::interpolate $xs $ys $rows $transition $load]
}
