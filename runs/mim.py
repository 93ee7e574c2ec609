#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import extraction  # noqa: E402
from measure.review import BUILD, EXTRACTED, ROOT, RunFailed, cell, main, parallel, value, write  # noqa: E402

SOURCE = ("Magic's extraction of lone MIM units and of the drawn leaves, and simulations with every leaf "
          "extracted from its layout")
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech"
MIM_BENCHES = {"noise": ("noise_uv", "uV", "at most 150"), "loop_hold": ("pm_deg", "deg", "at least 55"),
               "loop_track": ("pm_deg", "deg", "at least 45"), "step": ("settle_error_mv", "mV", "at most 0.5")}


def kit_number(path, pattern):
    found = re.search(pattern, path.read_text(), flags=re.M)
    if not found:
        raise RunFailed(f"{pattern!r} not found in {path}")
    return float(found.group(1))


def mim_sizes():
    sizes = set()
    for path in sorted((ROOT / "cells").glob("*.spice")):
        sizes |= {extraction.size(width, length) for _, _, _, width, length in extraction.units_of(path.read_text())}
    if not sizes:
        raise RunFailed("no MIM unit in cells/")
    return sorted(sizes)


def unit_name(size):
    return "mim_unit_" + f"{size[0]:g}x{size[1]:g}".replace(".", "p")


def labelled_unit(source, name, target):
    # the generated unit under a top cell with its plates labelled: top on metal 4, bottom on the
    # metal 3 under the generator's bottom-plate contact strip
    import klayout.db as db
    generated = db.Layout()
    generated.read(str(source))
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    device = layout.create_cell(f"{name}_device")
    device.copy_tree(generated.top_cell())
    device.flatten(-1, True)
    top.insert(db.CellInstArray(device.cell_index(), db.Trans()))

    def region(number, datatype):
        return db.Region(device.begin_shapes_rec(layout.layer(number, datatype))).merged()

    capm, metal4 = region(89, 44), region(71, 20)
    plate, strip = metal4 & capm, metal4.not_interacting(capm)
    if plate.is_empty() or strip.is_empty():
        raise RunFailed(f"{name}: no metal 4 on one of the plates")
    for net, shapes, metal in (("top", plate, 71), ("bottom", strip, 70)):
        centre = shapes.bbox().to_dtype(layout.dbu).center()
        for datatype in (5, 16):
            top.shapes(layout.layer(metal, datatype)).insert(db.DText(net, db.DTrans(centre.x, centre.y)))
        top.shapes(layout.layer(metal, 16)).insert(db.DBox(centre.x - 0.1, centre.y - 0.1, centre.x + 0.1, centre.y + 0.1))
    layout.write(str(target))
    return plate.area() * layout.dbu ** 2, capm.area() * layout.dbu ** 2


def plates_only(source, folder):
    # the same unit with the capm plate and its contacts taken away, extracted by Magic alone
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(source))
    top = layout.top_cell()
    top.flatten(-1, True)
    capm = db.Region(top.shapes(layout.layer(89, 44)))
    vias = top.shapes(layout.layer(70, 44))
    kept = db.Region(vias).not_interacting(capm)
    vias.clear()
    vias.insert(kept)
    top.shapes(layout.layer(89, 44)).clear()
    layout.write(str(folder / "plates.gds"))
    (folder / "plates.tcl").write_text("\n".join([
        "gds read plates.gds", f"load {top.name}", "extract style ngspice", "extract all",
        "ext2spice subcircuit top on", "ext2spice cthresh 0", "ext2spice -o plates.spice", "quit -noprompt"]) + "\n")
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(KIT / "magic" / "sky130A.magicrc"), "plates.tcl"],
                            cwd=folder, capture_output=True, text=True)
    netlist = folder / "plates.spice"
    if result.returncode != 0 or not netlist.exists():
        raise RunFailed(f"Magic wrote no plates.spice: {(result.stdout + result.stderr).strip()[-300:]}")
    _, capacitors, units = extraction.read(netlist.read_text())
    if units or ("bottom", "top") not in capacitors:
        raise RunFailed("the plates-only unit did not extract as two plain plates")
    return capacitors[("bottom", "top")]


def extract(config, cells):
    result = subprocess.run(["signoff", "extract", config, *cells], cwd=ROOT, capture_output=True, text=True)
    missing = [cell for cell in cells if not (ROOT / "build" / "extracted" / f"{cell}.spice").exists()]
    if result.returncode != 0 or missing:
        raise RunFailed(f"signoff extract {config} failed: {(result.stdout + result.stderr).strip()[-300:]}")
    return {cell: (ROOT / "build" / "extracted" / f"{cell}.spice").read_text() for cell in cells}


def mim():
    # a lone unit of every size in the cells, extracted as the sign-off extracts a leaf
    sys.path.insert(0, str(ROOT / "layout"))
    import magic
    folder = BUILD / "mim"
    if folder.exists():
        shutil.rmtree(folder)
    (folder / "units").mkdir(parents=True)
    sizes = mim_sizes()
    names = [unit_name(size) for size in sizes]
    generated = magic.generate(str(folder / "generated"),
                               [(name, extraction.MIM, {"w": size[0], "l": size[1]}) for name, size in zip(names, sizes)])
    areas = {}
    for name, size in zip(names, sizes):
        areas[size] = labelled_unit(generated[name], name, folder / "units" / f"{name}.gds")
        (folder / "units" / f"{name}.spice").write_text(
            f".subckt {name} top bottom\nxc top bottom {extraction.MIM} w={size[0]:g} l={size[1]:g}\n.ends\n")
    (folder / "units.toml").write_text("\n".join([
        'kind = "models"', 'kit = "sky130"', "[models]", 'no_liberty = "lone MIM units, extracted only"',
        "[library]", f"cells = [{', '.join(repr(name).replace(chr(39), chr(34)) for name in names)}]",
        'schematic = "build/runs/mim/units/{cell}.spice"', 'layout = "build/runs/mim/units/{cell}.gds"',
        'parasitics = "c"', "[[corner]]", 'name = "tt"', 'process = "tt"', "vdd = 1.8", "temp = 27"]) + "\n")
    netlists = extract("build/runs/mim/units.toml", names)
    excess = {}
    for name, size in zip(names, sizes):
        extracted_size, between = extraction.unit_excess(netlists[name])
        if extracted_size != size:
            raise RunFailed(f"{name} extracted as {extracted_size}")
        excess[size] = between

    # the kit's rule and model
    tech = KIT / "magic" / "sky130A.tech"
    overlap = kit_number(tech, r"^\s*defaultoverlap\s+allm4\s+metal4\s+allm3\s+metal3\s+([0-9.]+)") * 1e-18
    capm_plane = kit_number(tech, r"^\s*planeorder\s+cap1\s+(\d+)")
    metal_planes = (kit_number(tech, r"^\s*planeorder\s+metal3\s+(\d+)"), kit_number(tech, r"^\s*planeorder\s+metal4\s+(\d+)"))
    if not re.search(r"^\s*cap1\s+mimcap,", tech.read_text(), flags=re.M):
        raise RunFailed("mimcap is not on plane cap1 in the kit's tech file")
    rescap = KIT / "combined" / "rescap" / "res_typical__cap_typical__lin.spice"
    area_cap = kit_number(rescap, r"camimc\s*=\s*([-+0-9.eE]+)")
    perimeter_cap = kit_number(rescap, r"cpmimc\s*=\s*([-+0-9.eE]+)")
    shrink = -kit_number(KIT / "combined" / "continuous" / "models_resistors.spice", r"^\+\s*m3_dw\s*=\s*([-+0-9.eE]+)u")
    quoted = []
    for pattern in (r"^\s*cap1\s+mimcap,.*$", r"^\s*planeorder\s+metal3\s.*$", r"^\s*planeorder\s+metal4\s.*$",
                    r"^\s*planeorder\s+cap1\s.*$", r"^\s*defaultoverlap\s+allm4\s+metal4\s+allm3\s+metal3\s.*$",
                    r"^\s*defaultsideoverlap\s+allm4\s+metal4\s+allm3\s+metal3\s.*$",
                    r"^\s*device\s+csubcircuit\s+sky130_fd_pr__cap_mim_m3_1\s.*$"):
        found = re.search(pattern, tech.read_text(), flags=re.M)
        if not found:
            raise RunFailed(f"{pattern!r} not found in {tech}")
        quoted.append(found.group(0).strip())
    largest = max(sizes, key=lambda size: size[0] * size[1])
    plates = plates_only(folder / "units" / f"{unit_name(largest)}.gds", folder)

    rows = ["Each lone unit comes from the kit's generator, and `signoff extract` extracts it as it extracts a leaf. "
            "The extra capacitance is what the extracted netlist carries between the two plates beside the "
            "cap_mim_m3_1 device itself.", "",
            "| unit (um) | model at tt (fF) | extra between the plates (fF) | extra / model | "
            "metal 4 over the capm plate (um2) | rule times that area (fF) | rest (fF) |",
            "|---|---|---|---|---|---|---|"]
    for size in sizes:
        model = extraction.model_value(size[0], size[1], area_cap, perimeter_cap, shrink)
        plate_area, _ = areas[size]
        rows.append(f"| {size[0]:g} x {size[1]:g} | {model * 1e15:.1f} | {excess[size] * 1e15:.2f} | "
                    f"{100 * excess[size] / model:.2f} % | {plate_area:.2f} | {plate_area * overlap * 1e15:.2f} | "
                    f"{(excess[size] - plate_area * overlap) * 1e15:.2f} |")
    rows += ["", f"The kit's Magic rules (nominal style) give metal 4 over metal 3 {overlap * 1e18:.2f} aF/um2. "
             f"The capm layer lies on its own plane (cap1, order {capm_plane:.0f}), not between metal 3 "
             f"(order {metal_planes[0]:.0f}) and metal 4 (order {metal_planes[1]:.0f}), so Magic never takes it as a shield. "
             f"With the capm plate and its contacts removed from the {largest[0]:g} um unit, Magic alone extracts "
             f"{plates * 1e15:.2f} fF between the two metal plates, against {excess[largest] * 1e15:.2f} fF with the capm "
             "plate in place. In the device the capm plate sits between metal 3 and metal 4 and is tied to metal 4, "
             "so the field from metal 4 ends on it, and the capacitance from the capm plate to metal 3 is the MIM "
             f"model itself ({area_cap * 1e15:.2f} fF/um2 and {perimeter_cap * 1e15:.2f} fF/um at tt). The extra is "
             "therefore counted twice. The rest beyond the area term is the fringe from the edge of the metal 4 "
             "plate onto the metal 3 plate around it (defaultsideoverlap), which the model's perimeter term "
             "already holds as well.", "",
             "The lines of the kit's Magic rules (sky130A.tech, the first of each in its extract section) that "
             "decide it:", "", "```"] + quoted + ["```", ""]

    # the leaves and the whole, with each unit's extra taken off its plates
    leaves = ["bootstrap_switch", "sampling_network", "input_stage", "output_stage", "bias_network"]
    (folder / "leaves").mkdir()
    lines = ["include = \"runs/runs.toml\"", ""]
    removed_all, included = {}, []
    for leaf, text in extract("signoff/rietrackhold.toml", leaves).items():
        corrected, removed = extraction.remove_excess(text, excess)
        (folder / "leaves" / f"{leaf}.spice").write_text(corrected)
        removed_all.update({(leaf,) + key: value for key, value in removed.items()})
        # signoff takes a cell's own extraction only with half of Magic's wiring in it; a leaf whose wiring
        # is mostly the extra is included as it is, which is safe while no bench probes inside it
        kept = sum(extraction.read(corrected)[1].values()) / sum(extraction.read(text)[1].values())
        key = "extracted" if kept > 0.55 else "netlist"
        if key == "netlist":
            included.append(f"{leaf} ({100 * kept:.0f} % of its wiring left)")
        lines += ["[[cell]]", f'name = "{leaf}"', f'layout = "build/gds/{leaf}.gds"', 'parasitics = "c"',
                  f'{key} = "build/runs/mim/leaves/{leaf}.spice"', ""]
    (folder / "corrected.toml").write_text("\n".join(lines))
    whole = extract("signoff/trackhold.toml", ["trackhold"])["trackhold"]
    _, before, _ = extraction.read(whole)
    _, after, _ = extraction.read(extraction.remove_excess(whole, excess)[0])

    def total(capacitors, net):
        return sum(value for ends, value in capacitors.items() if net in ends) * 1e15

    rows += ["| whole track-and-hold, net | wiring as extracted (fF) | with the extra removed (fF) | budget (fF) |",
             "|---|---|---|---|"]
    for net, budget in {"x": 60, "xout_gp": 20, "xout_gn": 20, "xin_d1": 20, "xin_d2": 20}.items():
        rows.append(f"| {net} | {total(before, net):.1f} | {total(after, net):.1f} | {budget} |")
    largest_pairs = sorted(removed_all.items(), key=lambda item: -item[1])[:6]
    rows += ["", "Largest removals in the leaves: " + ", ".join(
        f"{leaf} {first}-{second} {value * 1e15:.1f} fF" for (leaf, first, second), value in largest_pairs) + ".", ""]

    # the rows that the extra moves, on Magic's netlists and on the corrected ones
    corners = ["tt", "ss_hot", "ff_cold", "ss_cold"]
    configs = {"Magic": EXTRACTED, "extra removed": "build/runs/mim/corrected.toml"}
    tags = {"Magic": "mim_magic", "extra removed": "mim_removed"}
    jobs = [(config, bench, corner, tags[label])
            for label, config in configs.items() for bench in MIM_BENCHES for corner in corners]
    results = iter(parallel(jobs))
    found = {(label, bench, corner): next(results) for label in configs for bench in MIM_BENCHES for corner in corners}
    rows += ["| bench | figure | limit | corner | Magic's netlists | extra removed | change |", "|---|---|---|---|---|---|---|"]
    missed = []
    for bench, (name, unit, limit) in MIM_BENCHES.items():
        for corner in corners:
            plain, corrected = (value(found[(label, bench, corner)], name) for label in configs)
            change = (f"{corrected - plain:+.3f}" if not isinstance(plain, Exception) and not isinstance(corrected, Exception)
                      and plain is not None and corrected is not None else "-")
            rows.append(f"| {bench} | {name} ({unit}) | {limit} | {corner} | {cell(plain, '{:.3f}')} | "
                        f"{cell(corrected, '{:.3f}')} | {change} |")
            bound = float(limit.split()[-1])
            if isinstance(corrected, Exception) or corrected is None or \
                    (corrected > bound if limit.startswith("at most") else corrected < bound):
                missed.append(f"{bench} at {corner}")
    extras = [("noise", "ktc_uv", "kT/C (uV)"), ("noise", "opamp_hold_uv", "op-amp in hold (uV)"),
              ("noise", "opamp_track_uv", "op-amp in track (uV)"), ("step", "settle_up_time_ns", "settling up (ns)"),
              ("step", "settle_down_time_ns", "settling down (ns)"), ("step", "slew_up_v_per_us", "slew up (V/us)")]
    rows += ["", "| term | corner | Magic's netlists | extra removed |", "|---|---|---|---|"]
    for bench, name, label in extras:
        for corner in corners:
            plain, corrected = (value(found[(label, bench, corner)], name) for label in configs)
            rows.append(f"| {label} | {corner} | {cell(plain)} | {cell(corrected)} |")
    rows += ["", "Every leaf is simulated from its extracted layout (C only). \"Magic's netlists\" is "
             "runs/extracted.toml as `signoff extract` writes them; \"extra removed\" is the same netlists with "
             "each MIM unit's lone-unit extra taken off the capacitance between its plates, passed to signoff "
             "as the cells' own extraction" + (", except " + ", ".join(included) + ", which is included as a "
             "netlist because signoff takes its own extraction only with at least half of Magic's wiring"
             if included else "") + "."]
    write("mim", rows, SOURCE)
    if missed:
        raise RunFailed("with the extra removed these miss their rows: " + ", ".join(missed))


if __name__ == "__main__":
    main("Magic's extra capacitance across the MIM plates and the rows that it moves", mim)
