"""bulrail gm-control loop stability after trim, at every range code"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import spicerun  # noqa: E402
import trim  # noqa: E402


def main():
    # trim at 27 C and 1.8 V on this part, as production does
    _, code = trim.trim(spicerun.header(temp=trim.TRIM_TEMP, vdd=trim.TRIM_VDD))
    print(f"trim_code = {code}")

    # gm-control loop gain at this corner and common mode, at every range code with that one code
    cm = os.environ.get("SIGNOFF_CM", "vdd/2")
    found = spicerun.per_code("gmloop.sp", {"trim": code, "cm": cm}, spicerun.header(), "gmloop",
                              ("crossover_khz", "pm_deg"), trim.NOMINAL_US)
    for rng, nominal in trim.NOMINAL_US.items():
        print(f"crossover_{int(nominal)}_khz = {found[rng]['crossover_khz']:.3f}")
        print(f"pm_{int(nominal)}_deg = {found[rng]['pm_deg']:.4f}")
        print(f"pm_deg = {found[rng]['pm_deg']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        sys.exit(f"gmloop: {error}")
