"""bulrail start-up against the operating point"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import spicerun  # noqa: E402


def need(values, names, label):
    """The named figures of one deck's log."""
    missing = [name for name in names if name not in values]
    if missing:
        raise RuntimeError(f"{label}: no {', '.join(missing)} printed")
    return [values[name] for name in names]


def main():
    # the operating point at the final supply in a run of its own: the start-up's decoder (d_cosim)
    # starts once a run, so an op cannot precede its transient
    head = spicerun.header()
    params = {"cm": os.environ.get("SIGNOFF_CM", "vdd/2")}
    reference, _ = spicerun.run("startup_op.sp", params, head, "startup_op")
    tails_op, out_op = need(reference, ("tails_op", "out_op"), "startup_op")

    # the start-up from zero supply, and its end state against that operating point
    found = spicerun.run_text(spicerun.cosim_deck("startup.sp", params, head), "startup")
    settle_us, tails_end, out_end = need(found, ("settle_us", "tails_end", "out_end"), "startup")
    print(f"settle_us = {settle_us:.10e}")
    print(f"start_err_pct = {100 * abs(tails_end / tails_op - 1):.10e}")
    print(f"start_out_mv = {1000 * abs(out_end - out_op):.10e}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        sys.exit(f"startup: {error}")
