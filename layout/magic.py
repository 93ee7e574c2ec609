import os
import subprocess

MAGICRC = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/magic/sky130A.magicrc")


def generate(folder, devices):
    """Run the kit's Magic generators and write one GDS per device.

    devices is a list of (name, generator, parameters), for example
    ("inv_n", "sky130_fd_pr__nfet_01v8", {"w": 1, "l": 0.15}). Each GDS has a
    top cell called name holding the generated device. Returns {name: path}.
    """
    os.makedirs(folder, exist_ok=True)
    lines = []
    for name, generator, parameters in devices:
        values = " ".join(f"{key} {value}" for key, value in parameters.items())
        lines += [
            f"load {name} -force",
            "box 0 0 0 0",
            f"magic::gencell sky130::{generator} {name}_device {values}",
            f"gds write {name}.gds",
        ]
    lines.append("quit -noprompt")
    script = os.path.join(folder, "devices.tcl")
    with open(script, "w") as handle:
        handle.write("\n".join(lines) + "\n")

    for name, _, _ in devices:
        path = os.path.join(folder, f"{name}.gds")
        if os.path.exists(path):
            os.remove(path)
    run = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, "devices.tcl"],
        cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "magic.log"), "w") as handle:
        handle.write(run.stdout + run.stderr)

    paths = {}
    for name, _, _ in devices:
        path = os.path.join(folder, f"{name}.gds")
        if not os.path.exists(path):
            raise RuntimeError(f"magic wrote no {path}, see {folder}/magic.log")
        paths[name] = path
    return paths


def abstract(folder, gds, cell, lef):
    """Write a LEF of the cell in gds: Magic turns the port texts into pins and hides the rest under obstructions."""
    os.makedirs(os.path.dirname(lef), exist_ok=True)
    with open(os.path.join(folder, "abstract.tcl"), "w") as handle:
        handle.write("\n".join([
            f"gds read {os.path.abspath(gds)}",
            f"load {cell}",
            f"lef write {os.path.abspath(lef)} -hide",
            "quit -noprompt",
        ]) + "\n")
    if os.path.exists(lef):
        os.remove(lef)
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, "abstract.tcl"],
                         cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "abstract.log"), "w") as handle:
        handle.write(run.stdout + run.stderr)
    if not os.path.exists(lef):
        raise RuntimeError(f"magic wrote no {lef}, see {folder}/abstract.log")
