#!/bin/sh
# Stand-in yosys-abc

echo "yosys-abc stub: $*"
case "$YOSYS_ABC_STUB" in
  # a failed command, as ABC reports it
  error) echo "abc - > read_blif input.blif"; echo "** cmd error: aborting 'source abc.script'" ;;
  # an empty mapped netlist
  empty) : > mapped.blif ;;
  # no mapped netlist and no error line
  *) ;;
esac

# exit with status 0 whatever happened, as ABC 1.01 does after a failed command
exit 0
