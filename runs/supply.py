#!/usr/bin/env python3
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import timing  # noqa: E402
from measure.review import BUILD, EXTRACTED, cell, main, parallel, value, variant, write  # noqa: E402
from measure.waveform import read_wrdata  # noqa: E402

SOURCE = "simulations with every leaf extracted from its layout, and of the schematic for the attempts"

PSRR = ["psrr_10k_db", "psrr_100k_db", "psrr_1meg_db", "psrr_10meg_db"]

# the cells before the pcas low-pass: pcas straight from its diode and decoupled to vdd, cascode wells on vdd
EARLIER = [
    ("bias_network.spice", r"^xcd_pc([1-4]) pcas vss ", r"xcd_pc\1 vdd pcas "),
    ("bias_network.spice", r"^xmpc_r pc_raw pc_raw pc_top pc_top ", "xmpc_r pcas pcas pc_top vdd "),
    ("bias_network.spice", r"^xmsink_pc pc_raw ", "xmsink_pc pcas "),
    ("bias_network.spice", r"^x(msink_lp|msrc_lp|mlp_r|mpc_lp1|mpc_lp2) .*\n", ""),
    ("output_stage.spice", r"^xmc1 ba pcas fold_a fold_a ", "xmc1 ba pcas fold_a vdd "),
    ("output_stage.spice", r"^xmc2 gp pcas fold_b fold_b ", "xmc2 gp pcas fold_b vdd "),
]
# the pass devices of the low-pass attempts
PASS = "sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58"


def quiet_output_stage(tag, corner):
    # the deck's own breakdown at out = 0.9 V: rejection with the output stage's supply branch kept quiet
    log = BUILD / "out" / f"{tag}.supply.{corner}" / "spec" / "supply" / corner / "run.log"
    found = re.search(r"^level 0\.9 V: output stage supply quiet, ([-0-9.e+]+) dB at 100 kHz, ([-0-9.e+]+) dB at 1 MHz",
                      log.read_text(errors="replace") if log.exists() else "", re.M)
    return (float(found.group(1)), float(found.group(2))) if found else (None, None)


def supply():
    corners = ["tt", "ss_hot", "ff_cold", "ss_cold"]
    rows = ["| corner | " + " | ".join(f"{name} (dB)" for name in PSRR) +
            " | output stage quiet, 100 kHz / 1 MHz (dB) |", "|---" * (len(PSRR) + 2) + "|"]
    results = parallel([(EXTRACTED, "supply", corner, "supply") for corner in corners] +
                       [(EXTRACTED, "ripple_tone", "tt", "supply")])
    for corner, values in zip(corners, results):
        quiet = quiet_output_stage("supply", corner)
        rows.append(f"| {corner} | " + " | ".join(cell(value(values, name)) for name in PSRR) +
                    f" | {cell(quiet[0])} / {cell(quiet[1])} |")
    rows += ["", "Every leaf extracted from its layout (C only), worst of out at 0.4, 0.9 and 1.4 V. The last column "
             "is the same deck with the output stage's supply branch held quiet, out at 0.9 V.", ""]

    # the held samples carry the change of the coupled ripple from the sampling instant to the read instant
    ripple, frequency, delay = 10e-3, 312.5e3, timing.READ_DELAY + timing.SAMPLE_LEAD
    curve = BUILD / "out" / "supply.supply.tt" / "spec" / "supply" / "tt" / "supply_0.9"
    tone = results[-1]
    if isinstance(tone, Exception) or not curve.exists():
        rows.append(f"Ripple on a held tone at tt: failed ({tone if isinstance(tone, Exception) else 'no curve at tt'}).")
    else:
        swept, (rejection,) = read_wrdata(curve, 1)
        at = float(np.interp(math.log10(frequency), np.log10(swept), rejection))
        predicted = ripple * 10 ** (-at / 20) * 2 * abs(math.sin(math.pi * frequency * delay))
        rows += ["| held tone at tt, 10 mV at 312.5 kHz on vdd | ripple in the held samples (uV) | SFDR (dB) |",
                 "|---|---|---|",
                 f"| tone bench with ripple (ripple_tone) | {cell(value(tone, 'ripple_uv'))} | {cell(value(tone, 'sfdr_db'))} |",
                 f"| from the rejection in hold, {at:.2f} dB at 312.5 kHz, times 2 sin(pi f {delay * 1e9:.0f} ns) | "
                 f"{predicted * 1e6:.2f} | |", ""]

    # attempts on the path from vdd to out, each made on the cells before the pcas low-pass
    variants = {
        "as drawn": [],
        "before the pcas low-pass": EARLIER,
        "no C_NM (the coupling path, not a design option)": EARLIER + [("input_stage.spice", r"^xcnm[12] .*\n", "")],
        "1 pF from gp to vdd": EARLIER + [("output_stage.spice", r"^(xcm2d .*)$",
                                           r"\1\nxcgp_supply vdd gp sky130_fd_pr__cap_mim_m3_1 w=22.35 l=22.35")],
        "pcas decoupled to vss": EARLIER + [("bias_network.spice", r"^xcd_pc([1-4]) vdd pcas ", r"xcd_pc\1 pcas vss ")],
        "fold nodes referenced to vss (pc_top from a pfet source into poly to vss)": EARLIER + [
            ("bias_network.spice",
             r"^xr_pc1 vdd pc_mid vss sky130_fd_pr__res_high_po_0p35 l=12.75\n"
             r"xr_pc2 pc_mid pc_top vss sky130_fd_pr__res_high_po_0p35 l=12.75",
             r"xmsrc_pc pc_top pbias vdd vdd sky130_fd_pr__pfet_01v8 w=20.4 l=1 ad=5.92 as=5.92 pd=41.38 ps=41.38\n"
             r"xr_pc1 pc_top pc_mid vss sky130_fd_pr__res_high_po_0p35 l=60\n"
             r"xr_pc2 pc_mid vss vss sky130_fd_pr__res_high_po_0p35 l=60"),
            ("output_stage.spice", r"^xmc1 ba pcas fold_a vdd ", "xmc1 ba pcas fold_a fold_a "),
            ("output_stage.spice", r"^xmc2 gp pcas fold_b vdd ", "xmc2 gp pcas fold_b fold_b "),
            ("bias_network.spice", r"^xmpc_r pcas pcas pc_top vdd ", "xmpc_r pcas pcas pc_top pc_top "),
        ],
        "pcas low-passed through a replica-biased nfet pair, cascode wells on their sources (as drawn since)":
            EARLIER + [
            ("bias_network.spice", r"^xcd_pc([1-4]) vdd pcas ", r"xcd_pc\1 pcas vss "),
            ("bias_network.spice", r"^xmpc_r pcas pcas pc_top vdd ", "xmpc_r pc_raw pc_raw pc_top pc_top "),
            ("bias_network.spice", r"^xmsink_pc pcas (.*)$",
             r"xmsink_pc pc_raw \1\n"
             r"xmsink_lp pc_raw nbias vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58\n"
             r"xmsrc_lp pc_gate pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10.2 l=1 ad=2.96 as=2.96 pd=20.98 ps=20.98\n"
             r"xmlp_r pc_gate pc_gate pc_raw vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58\n"
             rf"xmpc_lp1 pcas pc_gate pc_lp vss {PASS}\n"
             rf"xmpc_lp2 pc_lp pc_gate pc_raw vss {PASS}"),
            ("output_stage.spice", r"^xmc1 ba pcas fold_a vdd ", "xmc1 ba pcas fold_a fold_a "),
            ("output_stage.spice", r"^xmc2 gp pcas fold_b vdd ", "xmc2 gp pcas fold_b fold_b "),
        ],
        "inp gate isolated with a copy of Cs, so C_NM injects in common mode": EARLIER + [
            ("input_stage.spice", r"^xm2 d2 inp tail ", "xm2 d2 g2 tail "),
            ("input_stage.spice", r"^xcnm2 inp d1 ", "xcnm2 g2 d1 "),
            ("input_stage.spice", r"^(xcnm2 .*)$",
             r"\1\n"
             r"xmsrc_cm cm_gate pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10.2 l=1 ad=2.96 as=2.96 pd=20.98 ps=20.98\n"
             r"xmcm_r cm_gate cm_gate inp vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58\n"
             r"xmsink_cm inp nbias vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58\n"
             rf"xmcm_lp1 g2 cm_gate cm_lp vss {PASS}\n"
             rf"xmcm_lp2 cm_lp cm_gate inp vss {PASS}\n"
             r"xcg2a g2 vss sky130_fd_pr__cap_mim_m3_1 w=15.73 l=15.73\n"
             r"xcg2b g2 vss sky130_fd_pr__cap_mim_m3_1 w=15.73 l=15.73\n"
             r"xcg2c g2 vss sky130_fd_pr__cap_mim_m3_1 w=15.73 l=15.73\n"
             r"xcg2d g2 vss sky130_fd_pr__cap_mim_m3_1 w=15.73 l=15.73"),
        ],
    }
    jobs = [("supply", "ss_hot"), ("noise", "ss_hot"), ("loop_hold", "ss_hot"), ("loop_track", "ss_hot"),
            ("loop_hold", "ff_cold"), ("loop_track", "ff_cold")]
    tags = {label: "supply_" + re.sub(r"\W+", "_", label.split(" (")[0]).strip("_") for label in variants}
    configs = {label: variant(tags[label], edits) for label, edits in variants.items()}
    results = iter(parallel([(configs[label], bench, corner, tags[label]) for label in variants for bench, corner in jobs]))
    rows += ["| attempt | " + " | ".join(f"{name} (dB)" for name in PSRR) + " | output stage quiet, 100 kHz (dB) | "
             "noise (uV) | hold margin ss_hot / ff_cold (deg) | track margin ss_hot / ff_cold (deg) |",
             "|---" * (len(PSRR) + 5) + "|"]
    for label in variants:
        found = {job: next(results) for job in jobs}
        rejection = found[("supply", "ss_hot")]
        rows.append(f"| {label} | " + " | ".join(cell(value(rejection, name)) for name in PSRR) +
                    f" | {cell(quiet_output_stage(tags[label], 'ss_hot')[0])} | "
                    f"{cell(value(found[('noise', 'ss_hot')], 'noise_uv'), '{:.1f}')} | "
                    f"{cell(value(found[('loop_hold', 'ss_hot')], 'pm_deg'), '{:.1f}')} / "
                    f"{cell(value(found[('loop_hold', 'ff_cold')], 'pm_deg'), '{:.1f}')} | "
                    f"{cell(value(found[('loop_track', 'ss_hot')], 'pm_deg'), '{:.1f}')} / "
                    f"{cell(value(found[('loop_track', 'ff_cold')], 'pm_deg'), '{:.1f}')} |")
    rows += ["", "Attempts at ss_hot unless named, on the schematic without wiring. Every row after the first is made "
             "on the cells before the pcas low-pass, so the low-pass row repeats the cells as drawn."]
    write("supply", rows, SOURCE)


if __name__ == "__main__":
    main("supply rejection in hold, ripple on a held tone and attempts on the path from vdd to out", supply)
