"""Writes r5_streams.json: two code streams of the ideal continuous-time loop.

The loop is integrated exactly between DAC edges, so its int1 samples are an
independent reference for the charge-balanced mean.
"""
import itertools
import json
import pathlib

K1, G12, G2, C = 0.227, 3.64, 1.231, 0.711       # loop coefficients after scaling by 1.10
THRESHOLDS = [(2 * j - 6) / 7 for j in range(7)]  # in units of the quantizer full scale
SETTLE, WINDOW = 32, 128
STARTS = list(itertools.product((3, 4), (-0.1, 0.0, 0.1), (-0.5, 0.0, 0.5)))


def level(code):
    return (2 * code - 7) / 7


def advance(x1, x2, u, v, span):
    """Exact step of both integrators over a span (in periods) with u and v held."""
    slope = K1 * (u - v)
    x2 += G12 * (x1 * span + slope * span * span / 2) - G2 * v * span
    x1 += slope * span
    return x1, x2


def run(u, start):
    held, x1, x2 = start
    codes, x1_at_edge = [], []
    for _ in range(SETTLE + WINDOW + 1):
        y = x2 + C * (G12 * x1 - G2 * level(held))
        x1_at_edge.append(x1)
        code = sum(y > t for t in THRESHOLDS)
        codes.append(code)
        x1, x2 = advance(x1, x2, u, level(held), 0.5)
        held = code
        x1, x2 = advance(x1, x2, u, level(held), 0.5)
    return codes, x1_at_edge


def window(u, start):
    codes, x1 = run(u, start)
    return {
        "dcin": u,
        "start": {"code": start[0], "x1": start[1], "x2": start[2]},
        "codes": codes[SETTLE:SETTLE + WINDOW],
        "code_before": codes[SETTLE - 1],
        "x1": x1[SETTLE:SETTLE + WINDOW + 1],
        "x1_first": x1[SETTLE],
        "x1_last": x1[SETTLE + WINDOW],
        "k1": K1,
    }


def plain(case):
    return sum(level(k) for k in case["codes"]) / len(case["codes"])


def main():
    # first input pair 0.02 % FS apart, from any two start states, whose plain
    # means differ by three steps of 2/7/128
    for step in range(4000):
        low = 0.1 + step * 1e-4
        lows = [window(low, start) for start in STARTS]
        highs = [window(low + 2e-4, start) for start in STARTS]
        pairs = [(a, b) for a in lows for b in highs]
        a, b = max(pairs, key=lambda pair: abs(plain(pair[0]) - plain(pair[1])))
        if abs(plain(a) - plain(b)) > 0.0066:
            break
    else:
        raise SystemExit("no such pair found")
    path = pathlib.Path(__file__).with_name("r5_streams.json")
    path.write_text(json.dumps({"generator": "tests/cases/make_r5_case.py", "cases": [a, b]}) + "\n")
    print(f"dcin {a['dcin']:.4f} and {b['dcin']:.4f}: plain means {plain(a):.5f} and {plain(b):.5f}")


if __name__ == "__main__":
    main()
