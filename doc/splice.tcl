# ----------------------------------------------------------------------
# splice.tcl -- put a generated drawing into a datasheet
# ----------------------------------------------------------------------
# Usage: tclsh doc/splice.tcl DOC.md DRAWING.txt
# Replaces the lines between "<!-- drawing begin -->" and
# "<!-- drawing end -->" with a fenced copy of the drawing.

lassign $argv doc drawing
foreach f [list $doc $drawing] {
    if {![file isfile $f]} { puts stderr "splice: no file $f"; exit 1 }
}
set fh [open $doc];     set text [read $fh]; close $fh
set fh [open $drawing]; set art  [read $fh]; close $fh
set re {(<!-- drawing begin -->\n).*(<!-- drawing end -->)}
if {![regexp $re $text]} { puts stderr "splice: no drawing markers in $doc"; exit 1 }
set body "```\n[string trimright $art \n]\n```\n"
regsub $re $text "\\1[string map {\\ \\\\ & \\&} $body]\\2" text
set fh [open $doc.part w]; puts -nonewline $fh $text; close $fh
file rename -force $doc.part $doc
