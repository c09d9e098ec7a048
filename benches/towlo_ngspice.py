"""Towlo ngspice runs for command benches"""

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


class BenchError(Exception):
    pass


def spice_init(folder):
    """One thread, the kit's compatibility mode, and includes from the project root."""
    (Path(folder) / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"
        f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")


def run_deck(folder, name, text, tag):
    """Run one deck in the folder; return its output, or fail on any error."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    print(f"{tag}: running {name}", flush=True)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}")
    for line in log.splitlines():
        lowered = line.strip().lower()
        if lowered.startswith("error") or "simulation(s) aborted" in lowered:
            raise BenchError(f"{name}: {line.strip()}")
    return log
