# Read the SPEF of the test nets

# link the driver, net and receiver netlist
read_liberty $::env(GRAZE_LIBERTY)
read_verilog $::env(GRAZE_NETLIST)
link_design $::env(GRAZE_TOP)

# read each file under the name of its form, so the ladder and the pi of a net stay apart
set listing [open $::env(GRAZE_SPEF_LIST)]
set forms {}
set count 0
while {[gets $listing line] >= 0} {
  if {[llength $line] != 2} {
    error "read_spef: unreadable line '$line' in $::env(GRAZE_SPEF_LIST)"
  }
  lassign $line form path
  puts "read_spef: $form $path"
  read_spef -name $form $path
  if {[lsearch -exact $forms $form] < 0} {
    lappend forms $form
  }
  incr count
}
close $listing

# list the drivers left without parasitics
foreach form $forms {
  puts "read_spef: annotation of $form"
  report_parasitic_annotation -name $form -report_unannotated
}
puts "read_spef: done $count files"
