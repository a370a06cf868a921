import math
import os
import sys

from lna import device, stability
from lna.errors import MeasurementError


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "bare.s2p")
    try:
        freq, s = stability.read_touchstone(path)
        k = stability.rollett_k(s)
        crossing = device.fk(freq, k)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if math.isnan(crossing):
        print("error: k of the bare device never crosses 1 from below in the sweep", file=sys.stderr)
        return 1
    print(f"fk_ghz = {crossing / 1e9:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
