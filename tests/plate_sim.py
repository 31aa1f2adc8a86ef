import re
import subprocess
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "plate" / "hall_plate.osdi"
CASES = ROOT / "tests" / "cases"


def run_case(name, **params):
    """Run a plate deck from tests/cases with its .param line replaced, return printed figures."""
    if not OSDI.exists():
        raise FileNotFoundError(f"{OSDI} is missing: run make first")
    deck = (CASES / name).read_text()
    line = ".param " + " ".join(f"{key}={value}" for key, value in params.items())
    deck, count = re.subn(r"^\.param .*$", line, deck, count=1, flags=re.M)
    if count != 1:
        raise ValueError(f"{name} has no .param line")
    with tempfile.TemporaryDirectory() as folder:
        Path(folder, ".spiceinit").write_text(f"osdi {OSDI}\n")
        Path(folder, name).write_text(deck)
        result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True,
                                text=True, timeout=120)
    if result.returncode != 0 or "rror" in result.stdout + result.stderr:
        raise RuntimeError(f"ngspice failed on {name}:\n{result.stdout}\n{result.stderr}")
    figures = {}
    for key, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, flags=re.M):
        figures[key] = float(value)
    return figures
