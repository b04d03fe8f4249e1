#!/usr/bin/env python3
"""The model's 10 us decay of every discharge mode at both polarities, as a table in the model notes."""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_check  # noqa: E402
import model_fit  # noqa: E402
from model_fit import ROOT, FitError  # noqa: E402

# zapped pin, grounded pin, and the mode's name at each polarity
CASES = [("PAD3", "VSS", "PS", "NS"), ("PAD3", "VDD", "PD", "ND"),
         ("PAD0", "PAD1", "PAD0 to PAD1, positive", "PAD0 to PAD1, negative"),
         ("PAD0", "PAD3", "PAD0 to PAD3, positive", "PAD0 to PAD3, negative")]
VZAP = 2000.0
STOP_NS = 10000.0
FIGURES = ["peak_v", "peak_time_ns", "window_end_v", "final_v", "zap_peak_a", "clamps_tripped",
           "last_trip_ns", "steps", "nonconverged_steps"]
BEGIN = "<!-- model-decay table: written by make model-decay -->"
END = "<!-- end of model-decay table -->"


def run_case(program, work, zap, ground, vzap):
    name = f"{zap}_{ground}_{'positive' if vzap > 0 else 'negative'}".lower()
    log = work / f"{name}.log"
    with open(log, "w") as handle:
        child = subprocess.Popen(
            ["vvp", "-n", str(program), f"+zap={zap}", f"+ground={ground}", f"+vzap={vzap:g}",
             f"+stop_ns={STOP_NS:g}", f"+wave={work / (name + '.csv')}"],
            stdout=handle, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(child.pid, 0)
    text = log.read_text(errors="replace")
    if status != 0:
        lines = [line for line in text.splitlines() if line.strip()]
        return {"error": f"exit {status >> 8}: {lines[-1] if lines else 'no output'}"}
    try:
        figures = model_fit.read_figures(text, FIGURES, log.name)
    except FitError as error:
        return {"error": str(error)}
    figures["cpu_s"] = usage.ru_utime + usage.ru_stime
    return figures


def table(results, command):
    lines = [BEGIN, "",
             f"Made by `{command}` on the tt parameters, 10 us a run, "
             f"tester at plus and minus {VZAP:g} V.", "",
             "| Mode | Peak, 2 ns to 1 us | At | At 1 us | At 10 us | Peak current "
             "| Clamps timed out | Last at | CPU |",
             "|---|---|---|---|---|---|---|---|---|"]
    for mode, figures in results:
        if "error" in figures:
            lines.append(f"| {mode} | failed: {figures['error']} | | | | | | | |")
            continue
        last = f"{figures['last_trip_ns'] / 1e3:.2f} us" if figures["clamps_tripped"] else ""
        lines.append(
            f"| {mode} | {figures['peak_v']:.3f} V | {figures['peak_time_ns']:.2f} ns "
            f"| {figures['window_end_v']:.3f} V | {figures['final_v']:.3f} V "
            f"| {figures['zap_peak_a']:.3f} A | {int(figures['clamps_tripped'])} of 4 | {last} "
            f"| {figures['cpu_s']:.0f} s |")
    lines += ["", END]
    return "\n".join(lines)


def write_table(doc, text):
    try:
        content = doc.read_text()
    except OSError as error:
        raise FitError(f"cannot read {doc}: {error}") from error
    pattern = re.compile(re.escape(BEGIN) + r".*?" + re.escape(END), re.S)
    if not pattern.search(content):
        raise FitError(f"{doc}: no model-decay table markers")
    doc.write_text(pattern.sub(lambda _: text, content))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", required=True, help="parameter package from model_fit")
    parser.add_argument("--doc", required=True, help="notes whose table is replaced")
    parser.add_argument("--work", default=str(ROOT / "build/model/decay"))
    arguments = parser.parse_args(argv)
    command = "make model-decay"
    work = Path(arguments.work)
    work.mkdir(parents=True, exist_ok=True)
    try:
        if not Path(arguments.params).is_file():
            raise FitError(f"{arguments.params} is missing; the fit did not run")
        program = work / "hbm_model.vvp"
        model_check.compile_model(Path(arguments.params), program)
        runs = []
        with ThreadPoolExecutor(max_workers=model_check.WORKERS) as pool:
            for zap, ground, positive, negative in CASES:
                for mode, vzap in ((positive, VZAP), (negative, -VZAP)):
                    runs.append((mode, pool.submit(run_case, program, work, zap, ground, vzap)))
            results = [(mode, job.result()) for mode, job in runs]
        write_table(Path(arguments.doc), table(results, command))
    except (FitError, model_check.CheckError) as error:
        print(f"model_decay: {error}", file=sys.stderr)
        return 1
    failed = [mode for mode, figures in results if "error" in figures]
    print(table(results, command))
    if failed:
        print(f"model_decay: failed: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
