"""Batch ngspice runs for the project's own checks, one folder and one thread per run."""

import os
import shutil
import subprocess
from pathlib import Path


class SpiceError(RuntimeError):
    pass


def run_deck(folder, name, text):
    """Writes deck `name` into `folder`, runs it in batch mode there and returns the folder.

    Any line of ngspice's output that mentions an error, or a vector that is not
    available, fails the run, because ngspice goes on after these and still exits
    with 0.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    deck = folder / name
    deck.write_text(text)
    environment = {**os.environ, "OMP_NUM_THREADS": "1"}
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, env=environment)
    output = folder / (deck.stem + ".out")
    output.write_text(done.stdout + done.stderr)
    said = (done.stdout + done.stderr).lower()
    if done.returncode != 0 or "error" in said or "not available" in said:
        raise SpiceError(f"ngspice failed on {name}; see {output}")
    return folder
