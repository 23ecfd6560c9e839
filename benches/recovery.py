"""bulrail follower recovery after a full-range step and a forced swing at OUT, at the corner's trimmed code"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import spicerun  # noqa: E402
import trim  # noqa: E402


def main():
    # trim at 27 C and 1.8 V on this part, as production does
    _, code = trim.trim(spicerun.header(temp=trim.TRIM_TEMP, vdd=trim.TRIM_VDD))
    print(f"trim_code = {code}")

    # the step and the forced swing in one transient, at 150 uA/V and that code
    values, _ = spicerun.run("recovery.sp", {"rng": trim.TRIM_RANGE, "trim": code}, spicerun.header(), "recovery")
    for name in ("step_pp_mv", "kick_pp_mv"):
        if name not in values:
            raise RuntimeError(f"recovery: no {name} printed")
        print(f"{name} = {values[name]:.4f}")
    print(f"ring_mv = {max(values['step_pp_mv'], values['kick_pp_mv']):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        sys.exit(f"recovery: {error}")
