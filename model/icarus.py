"""Icarus runs of the stage model."""
import subprocess
from pathlib import Path

try:
    from benches.table import MeasureError
except ImportError:
    from table import MeasureError

MODEL = Path(__file__).resolve().parent


def run(top, sources, folder, plusargs=()):
    """Compile the model with a testbench and run it in folder; returns its printed lines."""
    folder = Path(folder)
    binary = folder / f"{top}.vvp"
    files = [str(MODEL / "cromdac_stage.sv")] + [str(Path(source).resolve()) for source in sources]
    done = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(binary), *files],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise MeasureError(f"iverilog failed: {done.stderr.strip()[:500]}")
    done = subprocess.run(["vvp", "-n", binary.name, *plusargs], cwd=folder, capture_output=True, text=True)
    (folder / f"{top}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "FATAL" in done.stdout or "ERROR" in done.stdout:
        raise MeasureError(f"vvp {top} failed; see {folder / (top + '.log')}")
    return done.stdout.splitlines()
