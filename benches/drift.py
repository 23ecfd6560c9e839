"""bulrail trimmed drift"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import spicerun  # noqa: E402
import trim  # noqa: E402

# the temperature range's ends
TEMPERATURES = (-20, 85)


def main():
    # trim at 27 C and 1.8 V on this corner's process and passives, as production does
    measured, code = trim.trim(spicerun.header(temp=trim.TRIM_TEMP, vdd=trim.TRIM_VDD))
    print(f"trim_code = {code}")

    # hold that code and read every range code at both ends of the temperature range
    errors = []
    for temp in TEMPERATURES:
        head = spicerun.header(temp=temp, vdd=trim.TRIM_VDD)
        label = f"m{-temp}" if temp < 0 else f"p{temp}"
        for rng, nominal in trim.NOMINAL_US.items():
            mean = trim.mean_gmt_us(head, rng, code, f"drift_{label}_range{rng}", trim.TRIM_VDD)
            errors.append((mean / nominal - 1) * 100)
            print(f"drift_{label}c_{int(nominal)}_pct = {errors[-1]:.4f}")
    print(f"err_pct = {max(abs(error) for error in errors):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        sys.exit(f"drift: {error}")
