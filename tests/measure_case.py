"""Runs a reference deck that includes one measurement file from benches/."""

import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^([a-z_]+) = (\S+)$")


def run_case(tmp_path, deck_name, deck_text, include, timeout=120):
    """Exit code and printed figures of the deck, with benches/INCLUDE copied beside it."""
    # the case includes the measurement by a path relative to its own folder
    deck = tmp_path / "tests" / "cases" / deck_name
    deck.parent.mkdir(parents=True)
    (tmp_path / "benches").mkdir()
    shutil.copy(ROOT / "benches" / include, tmp_path / "benches" / include)
    deck.write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True,
                            timeout=timeout)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return result.returncode, figures
