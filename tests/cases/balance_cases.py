import os

FOLDER = os.path.dirname(os.path.abspath(__file__))
TITLE = "balance check case, written by tests/cases/balance_cases.py"
STEP = 2.5e-9
# v1 is 1 V with 10 mV at 2f, vout is 2 V with 0.5 mV at f and 10 mV at 2f, four points a period
ROWS = [(1.01, 2.0105), (0.99, 1.99), (1.01, 2.0095), (0.99, 1.99), (1.01, 2.0105), (0.99, 1.99),
        (1.01, 2.0095), (0.99, 1.99), (1.01, 2.0105)]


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


def cases():
    base = raw(["v(xdut.v1)", "v(vout)"], ROWS)
    return {
        "balance_two_periods.txt": base,
        "balance_truncated.txt": base[:base.index(" 6\t")],
        "balance_garbled.txt": base.replace("1.990000000000000e+00", "1.99000000000x000e+00", 1),
        "balance_nan.txt": base.replace("2.009500000000000e+00", "nan", 1),
        "balance_both_names.txt": raw(["v(xdut.v1)", "v(v1)", "v(vout)"], [(low, low, high) for low, high in ROWS]),
    }


if __name__ == "__main__":
    for name, text in cases().items():
        with open(os.path.join(FOLDER, name), "w") as stream:
            stream.write(text)
