import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "runs"
CONFIG = "runs/runs.toml"
EXTRACTED = "runs/extracted.toml"
DRAWN = "runs/drawn.toml"
# at most this many simulations at once; REVIEW_WORKERS lowers it on a shared machine
WORKERS = int(os.environ.get("REVIEW_WORKERS", "6"))
LEAVES = ["bootstrap_switch", "sampling_network", "input_stage", "output_stage", "bias_network"]
STRESS_DECK = "benches/stress.sp"
STRESS_POST = "python3 benches/post/stress.py --from 500e-9"
# every bench that the stress post script judges, by its deck and post command
STRESS_BENCHES = [(STRESS_DECK, STRESS_POST), ("benches/stress_rails.sp", "python3 benches/post/stress.py --from 745e-9"),
                  ("benches/powerup.sp", "python3 benches/post/stress.py --from 0")]
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)(\s.*)?$")


class RunFailed(Exception):
    pass


def figures(folder):
    values = {}
    for name in ("run.log", "post.log", "command.log"):
        path = folder / name
        if path.exists():
            for line in path.read_text(errors="replace").splitlines():
                match = FIGURE.match(line)
                if match:
                    values[match.group(1)] = float(match.group(2))
    return values


def simulate(config, bench, corner, tag, at=None, define=None):
    out = BUILD / "out" / f"{tag}.{bench}.{corner}"
    command = ["signoff", "sim", config, bench, "--corner", corner, "--out", str(out)]
    if at:
        command += ["--at", at]
    if define:
        command += ["-D", define]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    folders = sorted((out / "spec" / bench).glob(f"{corner}*"))
    if not folders:
        raise RunFailed(f"{bench} at {corner} ({tag}) left no run folder: {result.stdout.strip()[:300]}")
    lines = result.stdout.splitlines()
    first = lines[0] if lines else "no output"
    # a row of the configuration that the run misses makes signoff sim exit non-zero, but the run
    # itself completed and its figures are what a review run records
    missed = [line for line in lines if re.match(r"^row \S+, missed: ", line)]
    if (result.returncode != 0 and not missed) or ": ngspice:" in first or "no line" in first:
        raise RunFailed(f"{bench} at {corner} ({tag}) failed: {first[:300]}")
    return figures(folders[0])


def variant(tag, edits, sources=None):
    # a copy of the cells with the given replacements, and a configuration that simulates it;
    # sources names another netlist for a cell file
    folder = BUILD / "variants" / tag
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    sources = sources or {}
    for cell in (ROOT / "cells").glob("*.spice"):
        text = (ROOT / sources[cell.name]).read_text() if cell.name in sources else cell.read_text()
        for file, pattern, replacement in edits:
            if file == cell.name:
                text, count = re.subn(pattern, replacement, text, flags=re.M)
                if count == 0:
                    raise RunFailed(f"variant {tag}: {pattern!r} not found in {file}")
        (folder / cell.name).write_text(text)
    config = (ROOT / CONFIG).read_text().replace('schematic = "cells/{cell}.spice"',
                                                 f'schematic = "build/runs/variants/{tag}/{{cell}}.spice"')

    # the stress benches read the devices of the copy and save every net that its figures read
    relative = folder.relative_to(ROOT)
    for deck, post in STRESS_BENCHES:
        config = config.replace(f'deck = "{deck}"', f'deck = "{stress_deck(folder, deck).relative_to(ROOT)}"')
        config = config.replace(f'post = "{post}"', f'post = "{post} --cells {relative}"')
    path = BUILD / "variants" / f"{tag}.toml"
    path.write_text(config)
    return str(path.relative_to(ROOT))


def drawn(tag, edits):
    # a copy of the top-level layout script with the given replacements, drawn from the built leaves
    folder = BUILD / "variants" / tag
    if folder.exists():
        shutil.rmtree(folder)
    (folder / "layout").mkdir(parents=True)
    (folder / "build" / "gds").mkdir(parents=True)
    text = (ROOT / "layout" / "trackhold.py").read_text()
    for pattern, replacement in edits:
        text, count = re.subn(pattern, lambda match: replacement, text, flags=re.S)
        if count != 1:
            raise RunFailed(f"drawn variant {tag}: {pattern[:40]!r} matched {count} times in layout/trackhold.py")
    (folder / "layout" / "trackhold.py").write_text(text)
    for leaf in LEAVES:
        source = ROOT / "build" / "gds" / f"{leaf}.gds"
        if not source.exists():
            raise RunFailed(f"drawn variant {tag}: {source.relative_to(ROOT)} is missing; run make layout first")
        (folder / "build" / "gds" / f"{leaf}.gds").symlink_to(source)
    result = subprocess.run([sys.executable, "layout/trackhold.py"], cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise RunFailed(f"drawn variant {tag} failed: {(result.stdout + result.stderr).strip()[-300:]}")
    return f"variant={tag}"


def capacitance(netlist, first, second):
    # femtofarads between two nets of a flat extracted netlist; no capacitor between them is a true zero
    total, nets = 0.0, set()
    for line in netlist.read_text().splitlines():
        words = line.split()
        if len(words) == 4 and words[0].lower().startswith("c"):
            nets.update(words[1:3])
            if sorted(words[1:3]) == sorted((first, second)):
                total += float(words[3]) * 1e15
    if first not in nets or second not in nets:
        raise RunFailed(f"{netlist.relative_to(ROOT)} holds no capacitance on {first} or {second}")
    return total


def stress_deck(folder, source):
    saves = folder / "stress_nets.spice"
    if not saves.exists():
        result = subprocess.run([sys.executable, "benches/post/stress.py", "--cells", str(folder), "--nets", str(saves)],
                                cwd=ROOT, capture_output=True, text=True)
        if result.returncode != 0:
            raise RunFailed(f"no save card for {folder.name}: {result.stderr.strip()[-300:]}")
    deck = (ROOT / source).read_text()
    deck, count = re.subn(r"^\.include benches/fixture/stress_nets\.spice$", f".include {saves.relative_to(ROOT)}", deck, flags=re.M)
    if count != 1:
        raise RunFailed(f"{source} does not include benches/fixture/stress_nets.spice")
    path = folder / Path(source).name
    path.write_text(deck)
    return path


def miller(side):
    return ("output_stage.spice", r"^(xcm[12][a-d] \S+ out sky130_fd_pr__cap_mim_m3_1) w=\S+ l=\S+", rf"\1 w={side} l={side}")


def parallel(jobs, workers=WORKERS):
    with ThreadPoolExecutor(workers) as pool:
        futures = [pool.submit(simulate, *job) for job in jobs]
        results = []
        for future in futures:
            try:
                results.append(future.result())
            except RunFailed as problem:
                results.append(problem)
    return results


def cell(value, form="{:.2f}"):
    if isinstance(value, Exception):
        return "failed"
    return form.format(value) if value is not None else "-"


def value(values, name):
    if isinstance(values, Exception):
        return values
    return values.get(name)


def write(name, lines, source="simulations of the schematic"):
    lines = [f"Written by runs/{name}.py (make run-{name}) from {source}.", ""] + lines
    text = "\n".join(lines) + "\n"
    (ROOT / "runs" / f"{name}.md").write_text(text)
    print(text, end="")


# the top-level layout without the metal 5 shield over x
NO_SHIELD = (r"\n    # shield over x on metal 5\n.*?(?=\n    os\.makedirs)", "")


def main(description, run):
    argparse.ArgumentParser(description=description).parse_args()
    try:
        run()
    except RunFailed as problem:
        sys.exit(f"review: {problem}")
