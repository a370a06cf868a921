"""Plot S21, S11 and k of one sparams run for the README.

Usage: python3 doc/plot_sparams.py RUN.s2p doc/sparams_tt.png
"""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from lna import stability


def main(source, target):
    freq, s = stability.read_touchstone(source)
    ghz = freq / 1e9
    figure, (gain, factor) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)

    gain.plot(ghz, 20 * np.log10(np.abs(s[:, 1, 0])), label="S21")
    gain.plot(ghz, 20 * np.log10(np.abs(s[:, 0, 0])), label="S11")
    gain.axvspan(2.40, 2.48, color="0.9")
    gain.set_ylabel("dB")
    gain.legend()
    gain.grid(True)

    factor.semilogy(ghz, stability.rollett_k(s), label="k")
    factor.plot(ghz, stability.delta(s), label="|delta|")
    factor.axhline(1, color="0.5", linewidth=0.8)
    factor.set_xlabel("frequency (GHz)")
    factor.legend()
    factor.grid(True, which="both")

    figure.tight_layout()
    figure.savefig(target, dpi=80)


if __name__ == "__main__":
    main(*sys.argv[1:3])
