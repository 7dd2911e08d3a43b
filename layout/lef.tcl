# LEF abstract of a drawn cell

set cell $env(LEF_CELL)
set gds $env(LEF_GDS)
set spice $env(LEF_SPICE)
set lef $env(LEF_OUT)

proc fail {message} {
    puts stderr "lef: $message"
    exit 1
}

# read the layout as drawn, with the kit's technology
if {[tech name] ne "ihp-sg13g2"} {
    fail "Magic did not load the ihp-sg13g2 technology; check PDK_ROOT"
}
if {![file exists $gds]} {
    fail "$gds does not exist"
}
gds readonly true
gds read $gds
if {[cellname list exists $cell] eq "0"} {
    fail "$gds holds no cell $cell"
}
load $cell
select top cell
lassign [box values] left bottom
set outside [list [expr {$left - 10}] [expr {$bottom - 10}] [expr {$left - 9}] [expr {$bottom - 9}]]

# take the pins from the schematic's subcircuit
if {![file exists $spice]} {
    fail "$spice does not exist"
}
set file [open $spice]
set text [string map {"\n+" " "} [read $file]]
close $file
set ports {}
foreach line [split $text "\n"] {
    set words [regexp -all -inline {\S+} $line]
    if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $cell} {
        set ports [lsearch -all -inline -not [lrange $words 2 end] *=*]
    }
}
if {$ports eq ""} {
    fail "$spice has no .subckt $cell"
}

# Make a port of each pin's label and set its use and direction. The top
# cell can hold more labels (probe points of inner nets), which stay labels
# and fall under the obstruction.
set pins {
    VIN   {power  bidirectional}
    VHIGH {power  bidirectional}
    VSS   {ground bidirectional}
    PG    {signal output}
}
set index 0
foreach name $ports {
    incr index
    box values {*}$outside
    set before [box values]
    findlabel $name
    if {[box values] eq $before} {
        fail "$cell has no label $name in its top cell"
    }
    port make $index
    lassign {signal bidirectional} use class
    if {[dict exists $pins $name]} {
        lassign [dict get $pins $name] use class
    }
    port $name use $use
    port $name class $class
    puts "lef: pin $name $use $class"
}

# Write each pin as the largest rectangle of its label's own tile type and
# obstruct the rest of every routing layer. A label placed on a via gives a
# pin of that via's size only, so the macro's labels belong on plain metal.
file delete -force $lef
lef write $lef -hide
if {![file exists $lef]} {
    fail "Magic wrote no $lef"
}
puts "lef: wrote $lef"
exit 0
