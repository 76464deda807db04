#!/bin/sh
# Stand-in yosys

# exit with status 2, as a failed run would
echo "yosys stub: $*"
exit 2
