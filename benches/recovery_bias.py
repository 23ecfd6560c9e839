"""bulrail follower recovery after a full-range step over the IBIAS range and every range code, at the
corner's trimmed code"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import spicerun  # noqa: E402
import trim  # noqa: E402

# the documented IBIAS range's ends and its typical
IBIAS_UA = (8, 10, 12)


def repeated(text, runs):
    """The deck's analyses once for each (ibias, rng), after alterparam and reset."""
    if ".control\n" not in text or ".endc" not in text:
        raise ValueError("recovery_bias deck: no control section")
    start, end = text.index(".control\n") + len(".control\n"), text.index(".endc")
    body = text[start:end]
    blocks = [f"alterparam ibias={ibias}e-6\nalterparam rng={rng}\nreset\n{body}" for ibias, rng in runs]
    return text[:start] + "".join(blocks) + text[end:]


def main():
    # trim at 27 C and 1.8 V on this part, as production does
    _, code = trim.trim(spicerun.header(temp=trim.TRIM_TEMP, vdd=trim.TRIM_VDD))
    print(f"trim_code = {code}")

    # every step in one ngspice run, so the kit's models are read once
    runs = [(ibias, rng) for ibias in IBIAS_UA for rng in trim.NOMINAL_US]
    text = spicerun.deck("recovery_bias.sp", {"trim": code}, spicerun.header())
    values = [value for name, value in spicerun.run_printed(repeated(text, runs), "recovery_bias") if name == "ring_mv"]
    if len(values) != len(runs):
        raise RuntimeError(f"recovery_bias: {len(values)} values of ring_mv printed, {len(runs)} expected")
    for (ibias, rng), value in zip(runs, values):
        print(f"ring_{ibias}ua_{trim.NOMINAL_US[rng]:.0f}_mv = {value:.4f}")
    for ibias in IBIAS_UA:
        print(f"ring_{ibias}ua_mv = {max(value for (each, _), value in zip(runs, values) if each == ibias):.4f}")
    print(f"ring_mv = {max(values):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        sys.exit(f"recovery_bias: {error}")
