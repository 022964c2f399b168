# ==========================================================================
# ngspice_case.py          Figures printed by a test case deck
# ==========================================================================

import re
import shutil
import subprocess

FIGURE = re.compile(r"^(\w+) = (.*)$")


def figures_of(folder, case):
    """Figures printed by one case deck in folder: name to float, or to None
    where the line carries no number."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    result = subprocess.run([ngspice, "-b", f"{case}.sp"], cwd=folder,
                            capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                figures[match.group(1)] = None
    return figures
