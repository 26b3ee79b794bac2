"""Add up the failures of the sequencer testbench runs; a run that did not finish counts as a failure."""

import re
import sys
from pathlib import Path

total = 0
for log in sys.argv[1:]:
    path = Path(log)
    found = re.findall(r"(?m)^failures = (\d+)$", path.read_text()) if path.exists() else []
    if len(found) != 1:
        print(f"{log}: no single 'failures' line, counted as one failure")
        total += 1
    else:
        total += int(found[0])
print(f"failures = {total}")
