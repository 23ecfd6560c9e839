"""bulrail trimmed drift"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import gmx  # noqa: E402
import spicerun  # noqa: E402
import trim  # noqa: E402

# the temperature range's ends
TEMPERATURES = (-20, 85)


def main():
    # trim at 27 C and 1.8 V on this corner's process and passives, as production does
    measured, code = trim.trim(spicerun.header(temp=trim.TRIM_TEMP, vdd=trim.TRIM_VDD))
    print(f"trim_code = {code}")

    # hold that code and read every range code at both ends of the temperature range, one ngspice run an end
    errors = []
    low, high = 0.05, trim.TRIM_VDD - 0.05
    for temp in TEMPERATURES:
        head = spicerun.header(temp=temp, vdd=trim.TRIM_VDD)
        label = f"m{-temp}" if temp < 0 else f"p{temp}"
        runs = {f"drift_{label}_range{rng}": {"rng": rng, "trim": code, "cmstep": trim.MEAN_STEP, "test": 0}
                for rng in trim.NOMINAL_US}
        tables, _ = trim.sweeps(head, runs, f"drift_{label}")
        for rng, nominal in trim.NOMINAL_US.items():
            cm, gmt, _ = tables[f"drift_{label}_range{rng}"]
            mean = gmx.mean_gmt(cm, gmt, low, high) * 1e6
            errors.append((mean / nominal - 1) * 100)
            print(f"drift_{label}c_{int(nominal)}_pct = {errors[-1]:.4f}")
    print(f"err_pct = {max(abs(error) for error in errors):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        sys.exit(f"drift: {error}")
