#!/usr/bin/env python3
from common import ROOT, arguments, existing, post, simulate

CONFIG = "signoff/trackhold.toml"
NAME = "tone_ss_cold"
CORNER = "ss_cold"
PICTURE = "doc/tone_ss_cold.png"


def main():
    options = arguments("held tone and spectrum of the whole extracted track-and-hold at ss_cold")
    if not options.draw_only:
        simulate(CONFIG, "tone", [CORNER], NAME)

    folder = existing(NAME, "tone", CORNER)
    print(post("benches/post/tone.py", folder, "--plot", str(ROOT / PICTURE)), end="")
    print(f"{PICTURE}: {(ROOT / PICTURE).stat().st_size} bytes")


if __name__ == "__main__":
    main()
