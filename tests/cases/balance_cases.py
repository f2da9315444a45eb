import os

FOLDER = os.path.dirname(os.path.abspath(__file__))
TITLE = "balance check case, written by tests/cases/balance_cases.py"
STEP = 2.5e-9
# v1 is 1 V with 10 mV at 2f, vout is 2 V with 0.5 mV at f and 10 mV at 2f, four points a period
ROWS = [(1.01, 2.0105), (0.99, 1.99), (1.01, 2.0095), (0.99, 1.99), (1.01, 2.0105), (0.99, 1.99),
        (1.01, 2.0095), (0.99, 1.99), (1.01, 2.0105)]


# The load bench's six nodes over its ten periods, four points a period, each with 10 mV
# at 2f and its ratio of that at f. v4 is the worst branch, past the limit in the second case.
STAGE_NODES = ["v(xdut.v1)", "v(xdut.v2)", "v(xdut.v3)", "v(xdut.v4)", "v(v5)", "v(vout)"]
STAGE_RATIOS = [0.01, 0.02, 0.03, 0.08, 0.09, 0.04]
PAST_LIMIT_RATIOS = [0.01, 0.02, 0.03, 0.101, 0.09, 0.04]


def raw(names, rows):
    lines = [f"Title: {TITLE}", "Plotname: Transient Analysis (cut out)", "Flags: real",
             f"No. Variables: {len(names) + 1}", f"No. Points: {len(rows)}", "Variables:", "\t0\ttime\ttime"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names, 1)]
    lines.append("Values:")
    for point, row in enumerate(rows):
        lines.append(f" {point}\t{point * STEP:.15e}")
        lines += [f"\t{value:.15e}" for value in row]
        lines.append("")
    return "\n".join(lines) + "\n"


def stage_rows(ratios, periods=10):
    """Each node at 0.3 V a stage with 10 mV at 2f and the node's ratio of that at f."""
    second = 0.01
    rows = []
    for point in range(4 * periods + 1):
        double = 1 if point % 2 == 0 else -1
        single = (1, 0, -1, 0)[point % 4]
        rows.append(tuple(0.3 * index + second * double + ratio * second * single
                          for index, ratio in enumerate(ratios, 1)))
    return rows


def cases():
    base = raw(["v(xdut.v1)", "v(vout)"], ROWS)
    stages = raw(STAGE_NODES, stage_rows(STAGE_RATIOS))
    return {
        "balance_two_periods.txt": base,
        "balance_truncated.txt": base[:base.index(" 6\t")],
        "balance_garbled.txt": base.replace("1.990000000000000e+00", "1.99000000000x000e+00", 1),
        "balance_nan.txt": base.replace("2.009500000000000e+00", "nan", 1),
        "balance_both_names.txt": raw(["v(xdut.v1)", "v(v1)", "v(vout)"], [(low, low, high) for low, high in ROWS]),
        "balance_stages.txt": stages,
        "balance_past_limit.txt": raw(STAGE_NODES, stage_rows(PAST_LIMIT_RATIOS)),
        "balance_stages_garbled.txt": stages.replace("e-01", "e-0l", 1),
    }


if __name__ == "__main__":
    for name, text in cases().items():
        with open(os.path.join(FOLDER, name), "w") as stream:
            stream.write(text)
