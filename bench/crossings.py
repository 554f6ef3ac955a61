#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# crossings.py    Block benches at the crossings of the ranges
# ----------------------------------------------------------------------------

import argparse
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "bench/crossings.toml"

# qvco_tune looks up its bias trim code by corner name, so its crossings are
# named after their process, in two files of two crossings each.
QVCO_CONFIGS = {"bench/crossings.qvco.toml":    {"ss": "ss_cold", "ff": "ff_hot_low"},
                "bench/crossings.qvco_rc.toml": {"ss": "ss_rc_fast", "ff": "ff_rc_slow"}}
OUT = ROOT / "build" / "crossings"
RECORD = ROOT / "bench" / "crossings.md"

CORNERS = {
    "ss_cold":    "ss, 1.14 V, -40 C, R and C wcs",
    "ff_hot_low": "ff, 1.14 V, 125 C, R and C bcs",
    "ff_rc_slow": "ff, 1.20 V, 27 C, R and C wcs",
    "ss_rc_fast": "ss, 1.20 V, 27 C, R and C bcs",
}

FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)$")


# ----------------------------------------------------------------------------
# What a working block shows
# ----------------------------------------------------------------------------

def divider_works(f):
    return (abs(f["div_ratio"] - 32) < 0.01 and f["top_div_ratio"] == 32
            and f["chain_fmax_ghz"] > f["band_top_ghz"])


def pump_works(f):
    # a reference lead must pull vctrl down, since the oscillator gain is negative
    return f["dv_lead_mv"] < 0 < f["dv_lag_mv"] and f["mismatch_pct"] < 10


def bias_works(f):
    codes = [f[f"idac_code{k}_ua"] for k in range(8)]
    return f["ibias_ua"] > 0 and all(b > a for a, b in zip(codes, codes[1:]))


def qvco_works(f):
    return (f["f_min_ghz"] <= 5.00 and f["f_max_ghz"] >= 5.20
            and f["overlap_pct"] >= 30 and f["stress_v"] <= 1.65)


# bench, block, figures recorded, test, and the test in words
BENCHES = [
    ("div_chain", "Divider /2, converter, /16",
     ["div_ratio", "band_top_ghz", "top_div_ratio", "chain_fmax_ghz", "free_count_mhz",
      "buf_duty_pct", "div2_ma"],
     divider_works, "ratio 32 at 5.12 GHz and at the top of band 0, and the chain dividing by 32 above it"),
    ("cp_check", "PFD, pump and filter",
     ["icp_up_ua", "icp_dn_ua", "mismatch_pct", "reset_ps", "off_error_mv", "dv_lead_mv", "dv_lag_mv"],
     pump_works, "right correction sign and pump mismatch under 10% at code 4"),
    ("bias_check", "Bias",
     ["ibias_ua", "iref_ua", "idac_code0_ua", "idac_code7_ua"],
     bias_works, "reference current present and the bias DAC monotonic"),
    ("qvco_tune", "QVCO",
     ["f_min_ghz", "f_max_ghz", "overlap_pct", "stress_v"],
     qvco_works, "the range, overlap and stress rows of the specification"),
]


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def simulate(config, bench, corners, name):
    command = ["signoff", "sim", config, bench, "--corner", ",".join(corners),
               "-j", "1", "--out", str(OUT / name)]
    start = time.time()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log = result.stdout + result.stderr
    log += f"\nexit {result.returncode}, {time.time() - start:.0f} s\n"
    print(log)
    return log


def run(bench):
    OUT.mkdir(parents=True, exist_ok=True)
    if bench != "qvco_tune":
        log = simulate(CONFIG, bench, CORNERS, bench)
    else:
        log = ""
        for number, (config, names) in enumerate(QVCO_CONFIGS.items()):
            text = simulate(config, bench, names, f"{bench}_{number}")
            for short, long in names.items():
                text = text.replace(f"{bench} {short}: ", f"{bench} {long}: ")
            log += text
    (OUT / f"{bench}.log").write_text(log)
    if "exit 0" not in log:
        print(f"{bench}: signoff sim did not finish cleanly, see {OUT / bench}.log", file=sys.stderr)


def logs(bench):
    """Each crossing's own log of a bench."""
    if bench == "qvco_tune":
        return {long: OUT / f"{bench}_{number}" / "spec" / bench / short / "command.log"
                for number, names in enumerate(QVCO_CONFIGS.values())
                for short, long in names.items()}
    return {corner: OUT / bench / "spec" / bench / corner / "run.log" for corner in CORNERS}


def stopped(bench, corner):
    """The reason that a bench gave for stopping, if it did."""
    log = logs(bench)[corner]
    if not log.exists():
        return None
    for line in log.read_text(errors="replace").splitlines():
        if line.startswith("bench failed:"):
            return line.partition(":")[2].strip()
    return None


def figures(bench):
    """Figures of each crossing, read from the logs of its own run folder.

    The summary line of signoff sim is cut short for benches that print many
    figures, so the runs' own logs are read instead.
    """
    found = {}
    for corner, log in logs(bench).items():
        if not log.exists():
            continue
        values = {}
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line.strip())
            try:
                values[match.group(1)] = float(match.group(2))
            except (AttributeError, ValueError):
                continue
        if values:
            found[corner] = values
    return found


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------

def record():
    lines = ["<!-- Generated by bench/crossings.py (make crossings) from the runs in",
             "     build/crossings/. Edit the script, not this file. -->",
             "",
             "# Block benches at the crossings",
             "",
             "Each block bench ran once at every crossing below with the schematic netlists "
             "(`signoff sim bench/crossings.toml BENCH`). qvco_tune ran through "
             "bench/crossings.qvco.toml and bench/crossings.qvco_rc.toml, which name each "
             "crossing after its process, so the QVCO takes the bias trim code of the ss or "
             "ff corner.",
             "",
             "| Crossing | Process, supply, temperature, passives |",
             "|---|---|"]
    lines += [f"| {name} | {text} |" for name, text in CORNERS.items()]

    for number, (bench, block, names, works, rule) in enumerate(BENCHES, start=1):
        found = figures(bench)
        lines += ["", f"## {number}. {block} ({bench})", "",
                  f"A block works here when it shows {rule}. The table gives its figures.", "",
                  "| Crossing | Result | " + " | ".join(names) + " |",
                  "|---|---|" + "---|" * len(names)]
        for corner in CORNERS:
            values = found.get(corner)
            if values is None:
                reason = stopped(bench, corner)
                reason = reason and reason.replace(f"{ROOT}/", "")
                result = f"fails, the bench stopped ({reason})" if reason else "not run"
                lines.append(f"| {corner} | {result} |" + " |" * len(names))
                continue
            try:
                result = "works" if works(values) else "fails"
            except KeyError as missing:
                result = f"fails ({missing.args[0]} not printed)"
            cells = [f"{values[name]:.5g}" if name in values else "missing" for name in names]
            lines.append(f"| {corner} | {result} | " + " | ".join(cells) + " |")

    RECORD.write_text("\n".join(lines) + "\n")
    print(f"recorded in {RECORD.relative_to(ROOT)}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--bench", action="append", choices=[b[0] for b in BENCHES],
                        help="run only these benches, and record the others from their last runs")
    parser.add_argument("--record", action="store_true", help="record the last runs only")
    options = parser.parse_args()

    if not options.record:
        for bench, *_ in BENCHES:
            if options.bench is None or bench in options.bench:
                run(bench)
    record()

    # a crossing that did not run counts against the target
    missing = [b for b, *_ in BENCHES if len(figures(b)) < len(CORNERS)]
    if missing:
        print(f"no figures at every crossing for {', '.join(missing)}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
