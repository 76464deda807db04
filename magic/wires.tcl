# sky130 test wires

# Read the net list that graze writes into the run folder
if {![file exists nets.txt]} {
    puts stderr "wires.tcl: nets.txt is missing in [pwd]"
    exit 1
}
set handle [open nets.txt r]
set nets {}
while {[gets $handle line] >= 0} {
    if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
    if {[llength $line] != 5} {
        puts stderr "wires.tcl: bad net line: $line"
        exit 1
    }
    lappend nets $line
}
close $handle
if {[llength $nets] == 0} {
    puts stderr "wires.tcl: nets.txt lists no nets"
    exit 1
}
puts stdout "wires.tcl: [llength $nets] nets to draw"

# Start the cell
load wires

# Draw each net as one rectangle on its own row
foreach net $nets {
    lassign $net name layer width length row
    set top [expr {$row + $width}]
    box values 0um ${row}um ${length}um ${top}um
    paint $layer

    # Label a port at each end
    foreach x [list 0 $length] {
        box values ${x}um ${row}um ${x}um ${top}um
        label $name FreeSans 0.1um 0 0 0 c $layer
        port make
    }
}
puts stdout "wires.tcl: drew [llength $nets] nets"

# Extract node C and lumped node R
save wires
extract style ngspice()
extract do resistance
extract all
if {![file exists wires.ext]} {
    puts stderr "wires.tcl: extraction wrote no wires.ext"
    exit 1
}
puts stdout "wires.tcl: wrote [file join [pwd] wires.ext]"
quit -noprompt
