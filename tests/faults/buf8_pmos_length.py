# Deliberate test bug: sg13g2_buf_8 output PMOS length doubled

import re
import sys

from grazespan.kit import Kit

CELL = "sg13g2_buf_8"
OUTPUT = "X"

# Write the copy under build/netlists, then lengthen every PMOS with a terminal on the output. This runs
# for signoff's [[fault]] build only, so it must never touch the kit or run on the product.
path = Kit("sg13g2").netlist(CELL)
lines = path.read_text().splitlines()
changed = 0
for number, line in enumerate(lines):
    fields = line.split()
    if not fields or not fields[0].upper().startswith("X") or "pmos" not in line.lower():
        continue
    if OUTPUT not in (fields[1], fields[3]):
        continue
    match = re.search(r"\bl=([0-9.]+)n\b", line)
    if not match:
        sys.exit(f"fault: no length in nanometres on line {number + 1} of {path}: {line}")
    lines[number] = line.replace(match.group(0), f"l={2 * float(match.group(1)):.2f}n")
    changed += 1
    print(f"fault: {path.name}: {fields[0]} length {match.group(1)}n doubled", flush=True)

# fail unless exactly the one output PMOS was found
if changed != 1:
    sys.exit(f"fault: expected one output PMOS in {path}, changed {changed}")
path.write_text("\n".join(lines) + "\n")
