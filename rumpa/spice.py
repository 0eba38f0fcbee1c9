import os
import subprocess
from pathlib import Path

from rumpa.errors import RumpaError


def run(folder, name, deck, minutes=10, init=()):
    """Run an ngspice deck in batch mode in its own folder, on one thread, and return its output.

    The output goes to NAME.log beside NAME.sp. A missing ngspice, a time-out, a non-zero exit or a
    line that ngspice starts with Error or Fatal fails the run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(["set num_threads=1", *init]) + "\n")
    (folder / f"{name}.sp").write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=60 * minutes, env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    except FileNotFoundError:
        raise RumpaError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise RumpaError(f"{folder}: ngspice did not finish {name}.sp in {minutes} minutes") from None
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    failed = [line.strip() for line in output.splitlines() if line.lower().startswith(("error", "fatal"))]
    if done.returncode != 0 or failed:
        detail = "; ".join(failed[:2]) or f"exit status {done.returncode}"
        raise RumpaError(f"{folder}: ngspice failed on {name}.sp ({detail}); see {name}.log")
    return output
