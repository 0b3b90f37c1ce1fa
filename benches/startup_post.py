# Start-up time from a supply ramp

import os
import sys

import numpy as np

from benches import live
from measure.measure import NotSettled, settle_time
from measure.raw import RawError, vector

OUT_BAND = 5e-3
FINAL_SPAN = 5e-6


def main():
    ramp = float(os.environ.get("SIGNOFF_RAMP_US", "nan")) * 1e-6
    if not np.isfinite(ramp):
        live.fail("SIGNOFF_RAMP_US is not set")
    try:
        data = live.load("startup.raw")
        time = vector(data, "time")
        end = time[-1]

        # A reference stuck at leakage has not started by the end of the run.
        # Print the run's length after the ramp, a lower bound that fails the row.
        try:
            live.check_sinks(data, end - FINAL_SPAN, end)
        except live.Dead as error:
            print(f"not started by the end of the run: {error}", file=sys.stderr)
            print(f"settle_us = {(end - ramp) * 1e6:.3f}")
            return

        # Out of band while OUT is off INP or a sink is off its final value
        violation = live.not_ready(data, OUT_BAND, FINAL_SPAN)

        try:
            settle_us = settle_time(time, violation, ramp) * 1e6
        except NotSettled as error:
            print(f"not settled by the end of the run: {error}", file=sys.stderr)
            settle_us = (end - ramp) * 1e6
    except (RawError, ValueError) as error:
        live.fail(str(error))

    print(f"settle_us = {settle_us:.3f}")


if __name__ == "__main__":
    main()
