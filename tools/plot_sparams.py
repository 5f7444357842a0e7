# Plot S21 and S11 of both gain modes
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import skrf

RUNS = Path("build/signoff/lna/spec/rf")
CORNERS = ["tt", "slow", "fast", "cold"]


def main(target="doc/lna_sparams.png"):
    figure, (gain, match) = plt.subplots(1, 2, figsize=(9, 3.6))

    # Read the Touchstone files of the last signoff run
    for corner in CORNERS:
        for mode, colour in (("hg", "tab:blue"), ("lg", "tab:orange")):
            path = RUNS / corner / f"lna_{mode}.s2p"
            if not path.is_file():
                sys.exit(f"plot_sparams: {path} is missing; run make check first")
            network = skrf.Network(str(path))
            frequency = network.f / 1e9
            style = "-" if corner == "tt" else ":"
            label = f"{mode.upper()} {corner}"
            gain.plot(frequency, network.s_db[:, 1, 0], style, color=colour, label=label, linewidth=1)
            match.plot(frequency, network.s_db[:, 0, 0], style, color=colour, label=label, linewidth=1)
        print(f"read {corner}", file=sys.stderr)

    # Mark the band and the limits
    for axis in (gain, match):
        axis.axvspan(2.4, 2.4835, color="0.85")
        axis.set_xlim(1.5, 3.5)
        axis.set_xlabel("frequency (GHz)")
        axis.grid(True, linewidth=0.3)
    gain.axhline(14, color="k", linewidth=0.6)
    gain.set_ylabel("S21 (dB)")
    gain.set_ylim(-10, 30)
    match.axhline(-10, color="k", linewidth=0.6)
    match.set_ylabel("S11 (dB)")
    match.set_ylim(-30, 0)
    match.legend(fontsize=6, ncol=2)
    figure.suptitle("dit_twogain_lna, extracted leaves, signoff run rf at four corners", fontsize=9)
    figure.tight_layout()
    figure.savefig(target, dpi=90)
    print(f"wrote {target}", file=sys.stderr)


if __name__ == "__main__":
    main(*sys.argv[1:])
