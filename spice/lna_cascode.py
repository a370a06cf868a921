"""Types out spice/lna_cascode.sp, one instance per gate stripe as Magic extracts it."""

from pathlib import Path

FINGERS = 72
FINGER_UM = 12.75
LENGTH_UM = 0.15
# a finger owns half of each diffusion strip beside it: 0.29 um where s or d
# is contacted, 0.415 um for the bare x strip, which the spacing of the lvt
# implant from m1's gate sets
STRIP_UM = 0.29
X_STRIP_UM = 0.415


def junction(side, strip):
    return f"a{side}={strip / 2 * FINGER_UM:.5g} p{side}={FINGER_UM + strip:.5g}"


def stripes(prefix, drain, gate, source, model, x_side):
    strips = {"d": X_STRIP_UM if x_side == "d" else STRIP_UM, "s": X_STRIP_UM if x_side == "s" else STRIP_UM}
    areas = " ".join(junction(side, strip) for side, strip in strips.items())
    return [
        f"{prefix}_{index} {drain} {gate} {source} vss sky130_fd_pr__{model} l={LENGTH_UM:g} w={FINGER_UM:g} nf=1 {areas}"
        for index in range(FINGERS)
    ]


def lumped_input():
    """M1 as one instance of 72 fingers, for the bound of the noise bench."""
    width = FINGERS * FINGER_UM
    drain = f"ad={X_STRIP_UM / 2 * width:.4g} pd={width + FINGERS * X_STRIP_UM:.4g}"
    source = f"as={STRIP_UM / 2 * width:.4g} ps={width + FINGERS * STRIP_UM:.4g}"
    return "\n".join([
        ".subckt lna_input d g s vss",
        f"xm1 d g s vss sky130_fd_pr__nfet_01v8 l={LENGTH_UM:g} w={width:g} nf={FINGERS} {drain} {source}",
        ".ends lna_input",
    ])


def netlist():
    lines = [
        "* lna_cascode: input device and cascode",
        "* typed out by spice/lna_cascode.py, edit that script and run it again",
        "",
        "* input device, 72 fingers of 12.75/0.15 um with two poly contacts at one end",
        "* of each finger. 12.75 um puts f_k of the bare device near 2.38 GHz at tt with",
        "* the contacts counted in Rg, and the count sets Cg near 1.2 pF for the match.",
        "* Written one instance per finger because the kit gives every instance its",
        "* own 50 ohm body network, and the extraction writes one device per stripe",
        ".subckt lna_input d g s vss",
        *stripes("xm1", "d", "g", "s", "nfet_01v8", "d"),
        ".ends lna_input",
        "",
        ".subckt lna_cascode d g1 g2 s x vss",
        "xm1 x g1 s vss lna_input",
        "",
        "* cascode, one finger stacked on each finger of m1 in the same diffusion, so",
        "* that x is a bare strip between the two gates, gate contacted at both ends.",
        "* Low vt, because its vgs and vds of m1 must fit under vcas with the vcas",
        "* source's headroom at 1.62 V",
        *stripes("xm2", "d", "g2", "x", "nfet_01v8_lvt", "s"),
        ".ends lna_cascode",
    ]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    Path(__file__).with_suffix(".sp").write_text(netlist())
