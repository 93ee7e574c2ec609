import argparse
import io
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
PLOTS = ROOT / "build" / "plots"

# measure/ is imported from the project root
sys.path.insert(0, str(ROOT))

WIDTH, HEIGHT, DPI = 7, 3.5, 100


def arguments(description):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--draw-only", action="store_true",
                        help="draw from the run folders already under build/plots/")
    return parser.parse_args()


def command(config, bench, corners, name, jobs=1):
    return ["signoff", "sim", config, bench, "--corner", ",".join(corners),
            "-j", str(jobs), "--out", f"build/plots/{name}"]


def simulate(config, bench, corners, name, jobs=1):
    # an old folder would hide a run that left nothing behind
    out = PLOTS / name
    if out.exists():
        shutil.rmtree(out)
    line = command(config, bench, corners, name, jobs)
    print(" ".join(line), flush=True)
    result = subprocess.run(line, cwd=ROOT, capture_output=True, text=True)
    print(result.stdout, end="", flush=True)
    missing = [corner for corner in corners if not run_folder(name, bench, corner).is_dir()]
    if result.returncode != 0 or ": ngspice:" in result.stdout or missing:
        sys.stderr.write(result.stderr)
        sys.exit(f"{bench} failed (exit {result.returncode}), logs under build/plots/{name}/spec/{bench}/")


def run_folder(name, bench, corner):
    return PLOTS / name / "spec" / bench / corner


def existing(name, bench, corner):
    folder = run_folder(name, bench, corner)
    if not folder.is_dir():
        sys.exit(f"no run folder {folder.relative_to(ROOT)}, simulate first")
    return folder


def post(script, folder, *options):
    # the bench's own post script, on one run folder
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run(["python3", script, *options], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    if result.returncode != 0:
        sys.exit(f"{script} failed: {(result.stdout + result.stderr).strip()}")
    return result.stdout


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.labelsize": 8, "legend.fontsize": 7,
                         "xtick.labelsize": 7, "ytick.labelsize": 7})
    return plt


def save(figure, path):
    from PIL import Image

    # a 128-colour palette keeps a line plot at about a third of its full-colour size
    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=128).save(ROOT / path, optimize=True)
    print(f"{path}: {(ROOT / path).stat().st_size} bytes")
