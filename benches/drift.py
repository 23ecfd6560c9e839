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
    # one ngspice run: the trim's reading at 27 C and 1.8 V on this corner's process and passives, as
    # production does, the code chosen from it inside the run, then that code at every range code at both
    # ends of the temperature range
    head = spicerun.header(temp=trim.TRIM_TEMP, vdd=trim.TRIM_VDD)
    target = trim.NOMINAL_US[trim.TRIM_RANGE] * trim.reading_ratio()
    runs = {"trim_reading": trim.READING}
    for temp in TEMPERATURES:
        label = f"m{-temp}" if temp < 0 else f"p{temp}"
        runs.update({f"drift_{label}_range{rng}": {"rng": rng, "trim": "$trim_code", "cmstep": trim.MEAN_STEP,
                                                   "test": 0, "temp": temp} for rng in trim.NOMINAL_US})
    tables, values = trim.sweeps(head, runs, "drift", after={"trim_reading": trim.code_choice(target)})
    _, code = trim.chosen(tables, values, target)
    print(f"trim_code = {code}")

    # the mean gmT of every range code at both ends against its nominal
    errors = []
    low, high = 0.05, trim.TRIM_VDD - 0.05
    for temp in TEMPERATURES:
        label = f"m{-temp}" if temp < 0 else f"p{temp}"
        for rng, nominal in trim.NOMINAL_US.items():
            cm, gmt, _ = tables[f"drift_{label}_range{rng}"]
            errors.append((gmx.mean_gmt(cm, gmt, low, high) * 1e6 / nominal - 1) * 100)
            print(f"drift_{label}c_{int(nominal)}_pct = {errors[-1]:.4f}")
    print(f"err_pct = {max(abs(error) for error in errors):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        sys.exit(f"drift: {error}")
