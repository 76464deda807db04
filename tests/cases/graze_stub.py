# Stand-in graze for Make tests

import subprocess
import sys
from pathlib import Path

TARGETS = {
    "probe": "build/sweeps/{0}/probe/{1}.json",
    "sweep": "build/sweeps/{0}/{1}/{2}.json",
    "liberty": "build/lib/{0}/{1}/{2}.lib",
    "unseen": "build/checks/unseen/{0}/{1}/{2}.json",
    "fit": "build/fit/{0}/{1}/{2}.json",
}

command, *words = sys.argv[1:]

# log the simulation steps and write their targets without simulating
if command in TARGETS:
    with open("stub.log", "a") as log:
        log.write(" ".join([command, *words]) + "\n")
    target = Path(TARGETS[command].format(*words))
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("{}\n")
    print(f"stub: {command} {' '.join(words)}", flush=True)
    sys.exit(0)

# hand every other command to the real graze
sys.exit(subprocess.run([sys.executable, "-m", "grazespan.cli", command, *words]).returncode)
