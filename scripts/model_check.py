#!/usr/bin/env python3
"""Discharge peaks of the real-number model against the transistors at one corner."""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_fit  # noqa: E402
from model_fit import ROOT, FitError  # noqa: E402

MODES = ["nd", "ps", "ns", "pd"]
MODEL_SOURCES = ["model/nodal.sv", "model/esd_junction.sv", "model/resistor.sv",
                 "model/capacitor.sv", "model/rail_clamp_model.sv", "model/analog_switch.sv",
                 "model/pad_core_model.sv", "model/select_path.sv", "model/budpadguard_model.sv",
                 "model/hbm_tester.sv", "benches/model/hbm_model.sv"]
WORKERS = 2


class CheckError(Exception):
    pass


def read_mode(path):
    """Zapped pin, grounded pin and tester voltage of a discharge deck."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CheckError(f"cannot read {path}: {error}") from error
    vzap = re.search(r"^\.param\s+vzap\s*=\s*([-+]?\d+(?:\.\d*)?)\s*$", text, re.M | re.I)
    zapped = re.search(r"^vzapped\s+zap\s+(\w+)\s+0\s*$", text, re.M | re.I)
    ground = re.search(r"^vground\s+(\w+)\s+0\s+0\s*$", text, re.M | re.I)
    if not (vzap and zapped and ground):
        raise CheckError(f"{path}: vzap, Vzapped or Vground not found")
    return {"vzap": float(vzap.group(1)), "zap": zapped.group(1).upper(),
            "ground": ground.group(1).upper(), "title": text.splitlines()[0]}


def circuit_lines(path):
    """The discharge deck's circuit without its control block, includes made absolute."""
    lines = []
    inside_control = False
    for line in Path(path).read_text().splitlines():
        word = line.strip().lower()
        if word.startswith(".control"):
            inside_control = True
        elif word.startswith(".endc"):
            inside_control = False
        elif not inside_control and word != ".end":
            match = re.match(r"^\.include\s+(\S+)\s*$", line, re.I)
            if match and not match.group(1).startswith("/"):
                line = f".include {ROOT / match.group(1)}"
            lines.append(line)
    return lines


def transistor_deck(mode, header, netlist, work, stop_ns=1000):
    condition = read_mode(ROOT / f"benches/hbm_{mode}.sp")
    lines = [f"{condition['title']}, transistors for the model check",
             f".include {header}", f".include {netlist}",
             f".param vzap = {condition['vzap']:g}",
             f"Vzapped ZAP {condition['zap']} 0",
             f"Vground {condition['ground']} 0 0"]
    lines += circuit_lines(ROOT / "benches/hbm_discharge.spice")
    lines += [".control", "set num_threads=1", "save v(ZAP) i(Vzapped)",
              f"tran 0.5n {stop_ns:g}n 0 2n uic",
              f"wrdata {work}/{mode}_transistors.txt v(ZAP) i(Vzapped)",
              "let pad = abs(v(ZAP))",
              "let zap_current = abs(i(Vzapped))",
              "meas tran peak_v max pad from=2n to=1u",
              "meas tran early_v max pad from=0 to=2n",
              "meas tran zap_peak_a max zap_current from=0 to=1u",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def compile_model(params, out):
    sources = [str(params)] + [str(ROOT / source) for source in MODEL_SOURCES]
    result = subprocess.run(["iverilog", "-g2012", "-s", "hbm_model", "-o", str(out)] + sources,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise CheckError(f"iverilog failed:\n{result.stdout}{result.stderr}")


def run_model(mode, program, work, stop_ns=1000):
    condition = read_mode(ROOT / f"benches/hbm_{mode}.sp")
    log = work / f"{mode}_model.log"
    with open(log, "w") as handle:
        status = subprocess.run(
            ["vvp", "-n", str(program), f"+zap={condition['zap']}",
             f"+ground={condition['ground']}", f"+vzap={condition['vzap']:g}",
             f"+stop_ns={stop_ns:g}", f"+wave={work / f'{mode}_model.csv'}"],
            stdout=handle, stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    if status != 0:
        raise CheckError(f"model run {mode} exited with {status}:\n{text[-2000:]}")
    return model_fit.read_figures(text, ["peak_v", "early_v", "zap_peak_a", "nonconverged_steps"],
                                  log.name)


def run_transistors(mode, header, netlist, work, stop_ns=1000):
    deck = work / f"{mode}_transistors.sp"
    try:
        text = model_fit.run_deck(transistor_deck(mode, header, netlist, work, stop_ns), deck)
    except FitError as error:
        raise CheckError(str(error)) from error
    return model_fit.read_figures(text, ["peak_v", "early_v", "zap_peak_a"], deck.name)


def error_pct(model, transistors):
    if transistors <= 0:
        raise CheckError(f"transistor peak {transistors} V")
    return 100.0 * abs(model - transistors) / transistors


def check(work, corner, header, netlist, vdd, temp, modes=MODES, stop_ns=1000):
    work.mkdir(parents=True, exist_ok=True)
    params, tables, _ = model_fit.fit_corner(header, netlist, work / "fit", corner, vdd, temp)
    params_path = work / "params.sv"
    model_fit.write_params(params, tables, params_path, corner)
    model_fit.write_params(params, tables, ROOT / "build/model" / corner / "params.sv", corner)
    program = work / "hbm_model.vvp"
    compile_model(params_path, program)

    jobs = {}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for mode in modes:
            jobs[(mode, "transistors")] = pool.submit(run_transistors, mode, header, netlist, work,
                                                      stop_ns)
            jobs[(mode, "model")] = pool.submit(run_model, mode, program, work, stop_ns)
        results = {key: job.result() for key, job in jobs.items()}

    figures = {}
    for mode in modes:
        model = results[(mode, "model")]
        transistors = results[(mode, "transistors")]
        figures[f"{mode}_peak_error_pct"] = error_pct(model["peak_v"], transistors["peak_v"])
        figures[f"model_{mode}_peak_v"] = model["peak_v"]
        figures[f"transistor_{mode}_peak_v"] = transistors["peak_v"]
        figures[f"model_{mode}_zap_peak_a"] = model["zap_peak_a"]
        figures[f"transistor_{mode}_zap_peak_a"] = transistors["zap_peak_a"]
    return figures


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise CheckError(f"{name} is not set; run this as a signoff command bench")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--modes", nargs="+", default=MODES,
                        help="discharge benches by their suffix (hbm_MODE.sp)")
    parser.add_argument("--stop-ns", type=float, default=1000.0,
                        help="simulated time of both sides; the peak's window stays 2 ns to 1 us")
    arguments = parser.parse_args(argv)
    try:
        corner = environment("SIGNOFF_CORNER")
        figures = check(Path(environment("SIGNOFF_DIR")), corner, environment("SIGNOFF_HEADER"),
                        environment("SIGNOFF_NETLIST"), float(environment("SIGNOFF_VDD")),
                        float(environment("SIGNOFF_TEMP")), arguments.modes, arguments.stop_ns)
    except (CheckError, FitError) as error:
        print(f"model_check: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
