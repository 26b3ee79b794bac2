"""Add up the failures of the sequencer testbench runs; a run that did not finish counts as a failure."""

import re
import sys
from pathlib import Path

total = 0
for log in sys.argv[1:]:
    path = Path(log)
    text = path.read_text() if path.exists() else ""
    found = re.findall(r"(?m)^failures = (\d+)$", text)
    checks = re.findall(r"(?m)^checks = (\d+)$", text)
    if len(found) != 1:
        print(f"{log}: no single 'failures' line, counted as one failure")
        total += 1
    else:
        total += int(found[0])
    # A run that checked nothing proves nothing, whatever its failures line says.
    if len(found) == 1 and (len(checks) != 1 or int(checks[0]) == 0):
        print(f"{log}: no checks were made, counted as one failure")
        total += 1
print(f"failures = {total}")
