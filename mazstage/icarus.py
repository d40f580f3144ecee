"""Icarus Verilog runs of the benches."""

import re
import subprocess
from pathlib import Path


class IcarusError(RuntimeError):
    """A bench could not be compiled or run, or it reported an error."""


def call(command, folder):
    try:
        result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        raise IcarusError(f"{command[0]} is not installed") from None
    if result.returncode != 0:
        tail = "\n".join(result.stdout.splitlines()[-20:])
        raise IcarusError(f"{Path(command[0]).name} exited with {result.returncode}:\n{tail}")
    return result.stdout


def run(sources, folder, name="bench", arguments=(), include=()):
    """Standard output of a bench compiled from sources and run in folder.

    The image and the log are written to folder as NAME.vvp and NAME.log. A line of the run that
    reports an error or a fatal condition fails it, as does any exit status but 0.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{name}.vvp"

    # compile
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image)]
    command += [f"-I{Path(path).resolve()}" for path in include]
    command += [str(Path(source).resolve()) for source in sources]
    print(f"icarus: compiling {' '.join(Path(source).name for source in sources)}", flush=True)
    call(command, folder)

    # run
    output = call(["vvp", "-n", str(image), *arguments], folder)
    (folder / f"{name}.log").write_text(output)
    failed = [line for line in output.splitlines() if re.search(r"\b(error|fatal)\b", line, re.IGNORECASE)]
    if failed:
        raise IcarusError(f"vvp: {failed[0].strip()} (log in {folder / (name + '.log')})")
    return output
