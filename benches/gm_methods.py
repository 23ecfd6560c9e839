"""bulrail gm sweep against the small-signal method"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import gmx  # noqa: E402
import spicerun  # noqa: E402
import trim  # noqa: E402
import typical  # noqa: E402

# a slope counts where it is at least this share of its largest value
ON_SHARE = 0.01


def slopes(table):
    """gm_n, gm_p and the output transconductance at every point of a gm table, in A/V."""
    vid = table["vid"]
    return {"gm_n": table["in"] / vid, "gm_p": -table["ip"] / vid, "gout": table["iout"] / vid}


def largest_difference(swept, reference):
    """Largest |swept/reference - 1| of each slope where the reference is on, and the cm where it is."""
    if not np.allclose(swept["cm"], reference["cm"], rtol=0, atol=1e-9):
        raise ValueError("the two methods' sweeps have different common modes")
    found = {}
    for name, expected in slopes(reference).items():
        got = slopes(swept)[name]
        on = np.abs(expected) >= ON_SHARE * np.max(np.abs(expected))
        errors = np.abs(got[on] / expected[on] - 1)
        worst = int(np.argmax(errors))
        found[name] = (float(errors[worst]), float(reference["cm"][on][worst]))
    return found


def run_table(deck, head, rng, label):
    _, folder = spicerun.run(deck, {"rng": rng, "trim": trim.TRIM_CENTRE}, head, label)
    table = gmx.read_table(folder / "gm.dat")
    (folder / "gm.dat").rename(folder / f"{label}.dat")
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(description="the gm bench's sweep against the small-signal method, at typical")
    parser.add_argument("--out", default=str(Path(__file__).resolve().parent.parent / "build" / "gm_methods"))
    arguments = parser.parse_args(argv)
    head = typical.prepare(Path(arguments.out).resolve())

    # both methods at every range code, code 8
    print("| range | slope | largest difference (%) | at cm (V) |")
    print("|---|---|---|---|")
    for rng, nominal in trim.NOMINAL_US.items():
        swept = run_table("gm.sp", head, rng, f"sweep{rng}")
        reference = run_table("gm_ac.sp", head, rng, f"small_signal{rng}")
        for name, (error, cm) in largest_difference(swept, reference).items():
            print(f"| {nominal:g} uA/V | {name} | {error * 100:.4f} | {cm:.3f} |", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        sys.exit(f"gm_methods: {error}")
