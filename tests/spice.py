"""Test helpers: ngspice on a small deck, and a patched copy of the RTL."""

import re
import shutil
import subprocess
from pathlib import Path

from mazstage.logic import RTL

ROOT = Path(__file__).resolve().parent.parent


def run_deck(folder, text, timeout=120):
    """Figures printed as 'name = number' by ngspice on the deck text, run in folder."""
    deck = Path(folder) / "deck.sp"
    deck.write_text(text.replace("$ROOT", str(ROOT)))
    (Path(folder) / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=timeout)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", output, re.M):
        figures[name] = float(value)
    return figures


def patched_rtl(folder, patch):
    """Copy of the RTL with a patch applied."""
    (folder / "rtl").mkdir(parents=True)
    shutil.copy(ROOT / RTL, folder / RTL)
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=folder, check=True, capture_output=True)
    return folder / RTL
