#!/usr/bin/env python3
"""The loop's h_c from a probe of the loop model, and its convergence ratio."""

import argparse
import sys

import numpy as np

from wavefile import MeasureError, read_columns


def impulse_response(x, r, lags):
    """h_c[0 .. lags - 1] and the same estimate at lags -lags .. -1, where causality makes it zero.

    h_c[i] is minus the change of r held after clk40 edge n + i for a unit change of x held after
    edge n.
    """
    if len(x) != len(r) or len(x) < 4 * lags:
        raise MeasureError(f"{len(x)} probe samples are too few for {lags} lags")
    x = x - np.mean(x)
    r = r - np.mean(r)
    power = np.dot(x, x)
    if not power > 0:
        raise MeasureError("the probe never moves x")
    count = len(x)
    causal = np.array([-np.dot(r[i:], x[: count - i]) / power for i in range(lags)])
    before = np.array([-np.dot(r[: count - i], x[i:]) / power for i in range(lags, 0, -1)])
    return causal, before


def convergence_ratio(response, q, taps):
    """r of Theorem 2 for delay q and taps correlator taps, with h_c taken as zero before lag 0.

    r is the sum of |h_c[m]| over m = Q - (N - 1) .. Q + (N - 1), m != Q, divided by h_c[Q]
    ("Subsampling Mismatch Noise Cancellation for High-Speed Continuous-Time DACs", Section IV).
    """
    if not 0 <= q < len(response):
        raise MeasureError(f"Q = {q} is outside the {len(response)} measured lags")
    if q + taps - 1 >= len(response):
        raise MeasureError(f"Q + N - 1 = {q + taps - 1} is beyond the {len(response)} measured lags")
    others = sum(abs(response[m]) for m in range(max(0, q - taps + 1), q + taps) if m != q)
    if response[q] == 0:
        raise MeasureError(f"h_c[{q}] is zero")
    return others / response[q]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("probe", help="probe log: period, x less mid code, r")
    parser.add_argument("--q", type=int, required=True, help="the correlator delay Q")
    parser.add_argument("--taps", type=int, default=9, help="correlator taps N")
    parser.add_argument("--lags", type=int, default=32)
    parser.add_argument("--skip", type=int, default=64, help="first probe samples left out while the loop fills")
    args = parser.parse_args(argv)
    try:
        data = read_columns(args.probe, 3, exact=True)
        if np.any(np.diff(data[:, 0]) != 1):
            raise MeasureError(f"{args.probe}: periods are not consecutive")
        data = data[args.skip:]
        response, before = impulse_response(data[:, 1], data[:, 2], args.lags)
        ratio = convergence_ratio(response, args.q, args.taps)
        candidates = [q for q in range(args.lags - args.taps + 1) if response[q] > 0]
        best = min(candidates, key=lambda q: convergence_ratio(response, q, args.taps)) if candidates else None
        print("hc = " + " ".join(f"{value:.4f}" for value in response[: args.q + args.taps]))
        print(f"hc_q = {response[args.q]:.5g}")
        print(f"hc_peak_lag = {int(np.argmax(response))}")
        print(f"hc_noise = {np.sqrt(np.mean(before ** 2)):.3g}")
        print(f"r_ratio = {ratio:.4f}")
        if best is not None:
            print(f"best_q = {best}")
            print(f"best_r_ratio = {convergence_ratio(response, best, args.taps):.4f}")
    except MeasureError as error:
        print(f"Error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
