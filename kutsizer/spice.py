import os
import shutil
import subprocess
from pathlib import Path


class SpiceError(Exception):
    pass


def ngspice_binary():
    found = shutil.which("ngspice")
    if not found:
        raise SpiceError("ngspice is not on PATH")
    return found


def run_ngspice(deck_text, folder, spiceinit, name="run"):
    """runs one deck in batch mode, single threaded, inside its own folder, with the kit's .spiceinit lines"""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.cir"
    deck.write_text(deck_text)
    init = ["set num_threads=1"] + [line for line in spiceinit if "num_threads" not in line]
    for line in init:
        if "$PDK" in line:
            raise SpiceError(f"the .spiceinit line {line!r} uses a $PDK variable: give the absolute path")
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    # SPICE_USERINIT_DIR would win over the run folder's .spiceinit
    env = dict(os.environ, OMP_NUM_THREADS="1", HOME=str(folder))
    env.pop("SPICE_USERINIT_DIR", None)
    log = folder / f"{name}.log"
    result = subprocess.run(
        [ngspice_binary(), "-b", deck.name],
        cwd=folder, env=env, capture_output=True, text=True,
    )
    log.write_text(result.stdout + result.stderr)
    text = result.stdout + result.stderr
    if result.returncode != 0:
        raise SpiceError(f"ngspice failed in {folder} (exit {result.returncode}): {tail(text)}")
    for line in text.splitlines():
        lowered = line.strip().lower()
        if lowered.startswith("error") or "fatal" in lowered:
            raise SpiceError(f"ngspice reported an error in {folder}: {line.strip()}")
    return text


def tail(text, lines=8):
    return " | ".join(text.strip().splitlines()[-lines:])
