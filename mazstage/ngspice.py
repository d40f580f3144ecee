"""ngspice runs of the command benches."""

import os
import re
import subprocess
from pathlib import Path

# one thread a run, as signoff sets for its own
SPICE_INIT = "set num_threads=1\n"

FAILED = re.compile(r"\berror\b|not found|could not|failed", re.IGNORECASE)


class SpiceError(RuntimeError):
    """ngspice could not run a deck, or reported an error while it ran."""


def simulation_files():
    """The models header and the cells netlist that signoff gives a command bench."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SpiceError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the models and the cells: "
                         "run through signoff sim")
    for path in (header, netlist):
        if not Path(path).is_file():
            raise SpiceError(f"{path}: no such file")
    return header, netlist


def run(folder, name, deck, init=SPICE_INIT):
    """Runs NAME.sp in folder in batch mode and returns its log, which is also written to NAME.log."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(init)
    (folder / f"{name}.sp").write_text(deck)
    print(f"ngspice: running {name}.sp", flush=True)
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        raise SpiceError("ngspice is not installed") from None
    log = folder / f"{name}.log"
    log.write_text(result.stdout)
    failed = [line.strip() for line in result.stdout.splitlines() if FAILED.search(line)]
    if result.returncode != 0 or failed:
        detail = "; ".join(failed[:3]) or f"exit status {result.returncode}"
        raise SpiceError(f"ngspice on {name}.sp: {detail} (log in {log})")
    return result.stdout
