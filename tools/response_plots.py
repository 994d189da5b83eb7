# ------------------------------------------------------------------------------
# response_plots.py    datasheet plots of the bandpass response
# ------------------------------------------------------------------------------
"""Runs the response review deck at three corners on both ranges, then plots
the bandpass response over the codes at typical and f0 against the code.

Run from the project root after make cosim layout:
    python3 tools/response_plots.py
"""

import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
import sys
from pathlib import Path

CORNERS = ("tt_1p20V_27C", "ss_1p08V_m20C", "ff_1p32V_85C")
RANGES = {"25k": 0, "100k": 1}
CODES = range(16)
FIGURE = re.compile(r"^\s*(f0_code\d+|gain_code\d+)\s*=\s*(\S+)\s*$")
RESULTS = Path("review/results/response")


def run(corner, range_tag):
    out = Path("build/response") / f"{corner}_{range_tag}"
    command = ["signoff", "sim", "review/response.toml", "response", "--corner", corner,
               "--samples", "0", "--at", f"rng={RANGES[range_tag]}", "--out", str(out)]
    result = subprocess.run(command, capture_output=True, text=True)
    folders = sorted((out / "spec" / "response").glob(f"{corner}*"))
    if result.returncode != 0 or len(folders) != 1:
        raise RuntimeError(f"response at {corner}, {range_tag}: {result.stdout}{result.stderr}")
    return " ".join(command), folders[0]


def figures(folder):
    values = {}
    for line in (folder / "run.log").read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    missing = [f"f0_code{code}" for code in CODES if f"f0_code{code}" not in values]
    if missing:
        raise RuntimeError(f"{folder}: not printed: {', '.join(missing)}")
    return values


def curve(folder, code):
    rows = []
    for line in (folder / f"response_{code}").read_text().splitlines():
        fields = line.split()
        try:
            rows.append((float(fields[0]), float(fields[1])))
        except (ValueError, IndexError):
            continue
    if not rows:
        raise RuntimeError(f"{folder}: response_{code} holds no data")
    return rows


def main():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                            text=True).stdout.strip()
    RESULTS.mkdir(parents=True, exist_ok=True)
    # three signoff runs at a time, each one ngspice on one thread
    cases = [(corner, range_tag) for corner in CORNERS for range_tag in RANGES]
    with ThreadPoolExecutor(max_workers=3) as pool:
        done = dict(zip(cases, pool.map(lambda case: run(*case), cases)))
    runs = {case: (command, folder, figures(folder)) for case, (command, folder) in done.items()}

    lines = [f"# made by python3 tools/response_plots.py at commit {commit}",
             "# f0 in Hz at each code, whole chain from the 50 kOhm source to bp, extracted core"]
    for (corner, range_tag), (command, _, values) in runs.items():
        lines.append(f"# {command}")
        lines.append(f"{corner} {range_tag}: " + " ".join(f"{values[f'f0_code{code}']:.0f}"
                                                         for code in CODES))
    (RESULTS / "f0_codes.txt").write_text("\n".join(lines) + "\n")

    figure, axes = plt.subplots(1, 2, figsize=(6.4, 3.2), dpi=100)
    for axis, range_tag in zip(axes, RANGES):
        folder = runs["tt_1p20V_27C", range_tag][1]
        for code in CODES:
            data = curve(folder, code)
            axis.semilogx([row[0] for row in data], [row[1] for row in data], linewidth=0.7)
        axis.set_title(f"{range_tag} range, codes 0 to 15, tt", fontsize=8)
        axis.set_xlabel("frequency (Hz)", fontsize=8)
        axis.set_ylabel("gain, source to bp", fontsize=8)
        axis.tick_params(labelsize=7)
    figure.tight_layout()
    figure.savefig("doc/bandpass_response.png")

    figure, axes = plt.subplots(1, 2, figsize=(6.4, 3.2), dpi=100)
    for axis, range_tag in zip(axes, RANGES):
        for corner in CORNERS:
            values = runs[corner, range_tag][2]
            axis.plot(list(CODES), [values[f"f0_code{code}"] / 1e3 for code in CODES],
                      marker=".", label=corner)
        target = 25 if range_tag == "25k" else 100
        axis.axhspan(0.95 * target, 1.05 * target, color="0.9")
        axis.set_title(f"{range_tag} range", fontsize=8)
        axis.set_xlabel("code", fontsize=8)
        axis.set_ylabel("f0 (kHz)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig("doc/f0_codes.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
