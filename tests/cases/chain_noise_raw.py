"""Chain noise test case writer."""
import os

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))

# Device totals in V/rtHz at 1 MHz, 1 GHz and 10 GHz, with their generators
DEVICES = [
    ("n.xtiaa.npin", [3e-8, 3e-8, 1.5e-8], ["id", "1overf"]),
    ("n.xtiab.npin", [4e-8] * 3, ["id", "1overf"]),
    ("n.xmeandac.nbit0", [1e-8] * 3, ["id"]),
    ("n.xbias.nref", [1e-9] * 3, ["id"]),
    ("r.xctle.xstage1.rloadp", [2e-8] * 3, ["thermal"]),
    ("r.xctle.xstage2.rloadp", [2e-8] * 3, ["thermal"]),
    ("r.xctle.xstage3.rloadp", [2e-8] * 3, ["thermal"]),
    ("n.xctle.xautozero.nswitch", [1e-10] * 3, ["id"]),
    ("n.xla.xoffset.nbit7", [1e-8] * 3, ["id"]),
    ("n.xla.xstage1.npair", [1e-9] * 3, ["id"]),
    ("n.xla.xstage2.npair", [1e-10] * 3, ["id"]),
    ("n.xslicere.ninputp", [1e-11] * 3, ["id"]),
    ("n.xslicero.ninputp", [1e-11] * 3, ["id"]),
    ("r.xdetector.rdiff1", [5e-9] * 3, ["thermal"]),
    ("r.xfilter.rseries", [2e-9] * 3, ["thermal"]),
]
FREQUENCY = [1e6, 1e9, 1e10]
TRANSIMPEDANCE = [1000.0, 1000.0, 10.0]


def main(folder=HERE):
    """Write chain_noise.raw into folder and return its path."""
    print("cases: writing chain_noise.raw")
    total = np.sqrt(sum(np.array(values) ** 2 for _, values, _ in DEVICES))
    names = [("frequency", "frequency grid=3"), ("inoise_spectrum", "current-density"),
             ("onoise_spectrum", "voltage-density")]
    columns = [FREQUENCY, list(total / TRANSIMPEDANCE), list(total)]
    for name, values, generators in DEVICES:
        names.append((f"onoise_{name}", "voltage-density"))
        columns.append(values)
        # the first generator carries the whole device, the others nothing
        for index, generator in enumerate(generators):
            names.append((f"onoise_{name}_{generator}", "voltage-density"))
            columns.append(values if index == 0 else [0.0] * len(FREQUENCY))
    lines = ["Title: Kauri chain noise, written by tests/cases/chain_noise_raw.py", "Date: Tue Dec 22 04:00:00  2026",
             "Plotname: Noise Spectral Density Curves", "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {len(FREQUENCY)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(names)]
    lines.append("Values:")
    for point in range(len(FREQUENCY)):
        lines.append(f" {point}\t{columns[0][point]:.10e}")
        lines += [f"\t{column[point]:.10e}" for column in columns[1:]]
    path = os.path.join(folder, "chain_noise.raw")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


if __name__ == "__main__":
    main()
