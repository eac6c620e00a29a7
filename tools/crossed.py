#!/usr/bin/env python3
import argparse
import concurrent.futures
import datetime
import json
import os
import sys

from benchruns import bench_log, commit_text, load_config, numbers, parse_figures, run_folder, run_one, shown

# figure and the specification's row that bounds it
ROWS = {
    "tia_noise": [("input_noise_ua", "input_noise"), ("input_noise_la_ua", "input_noise")],
    "pi": [("codes", "pi_codes"), ("monotonic", "pi_monotonic"), ("inl_deg", "pi_inl")],
    "lane": [("errors", "prbs16_errors"), ("bits", "prbs16_bits"),
             ("eye_height_mv", "eye_height"), ("eye_width_ui", "eye_width")],
}

# Each bias line in uA a fin of a 10-fin tail at 0.35 V, 10 at tt. The constant-gm lines follow
# temperature over res_scale, the constant-swing lines vdd over res_scale, each with 20% to spare.
LINES = ["vbn_tia", "vbn_la", "vbs_la", "vbs_pi"]
BIAS_LINES = [
    ("line_vbn_tia_ua", 5, 20, "constant-gm line, 5 to 20 uA a fin"),
    ("line_vbn_la_ua", 5, 20, "constant-gm line, 5 to 20 uA a fin"),
    ("line_vbs_la_ua", 6, 16, "constant-swing line, 6 to 16 uA a fin"),
    ("line_vbs_pi_ua", 6, 16, "constant-swing line, 6 to 16 uA a fin"),
]

# figure, least, greatest and the reason for a working bound
WORKING = {
    "detector_ac": [
        ("loss_8g_db", 0, None, "response measured"),
        ("difference_ua", 0, None, "response measured"),
    ],
    "biasop": BIAS_LINES,
    "bias_startup": [
        ("tlast_us", 3e-6, None, "ran to its stop time (printed in seconds)"),
    ] + BIAS_LINES + [
        (f"settle_{line}_us", None, 2, "within 1% by 1 us after the supply ramp ends") for line in LINES
    ],
    "tia_ac": [
        ("bw_ghz", 8, None, "bandwidth at least half the bit rate"),
        ("peak_db", None, 3, "peaking of detector and TIA at most 3 dB"),
    ],
    "frontend": [
        ("eye_height_mv", 60, None, "the specification's slicer-input eye height, here with the aggressor on"),
        ("eye_width_ui", 0.5, None, "the specification's slicer-input eye width"),
    ],
    "noise": [
        ("input_noise_ua", None, 3, "the specification's 3 uA rms at the slicer input, judged at every crossing"),
    ],
    "tia_loop": [
        ("phase_margin_deg", 45, None, "the configuration's TIA phase margin row, at least 45 degrees"),
    ],
    "tia_step": [
        ("stop_ns", 2.2, None, "ran to its stop time"),
        ("zt_peak_db", None, 10, "the TIA alone peaks at most 10 dB over its low-frequency level"),
    ],
    "tia_tran": [
        ("stop_ns", 26, None, "ran to its stop time"),
        ("eye_height_mv", 0, None, "TIA output eye open"),
        ("eye_width_ui", 0.5, None, "TIA output eye at least 0.5 UI wide"),
    ],
    "la_ac": [
        ("bw_ghz", 8, None, "bandwidth at least half the bit rate"),
        ("hp_corner_mhz", 0.78, None, "five offset-loop time constants within the logic's 1.02 us wait"),
    ],
    "la_cal": [
        ("tlast_ns", 7e-9, None, "ran to its stop time (printed in seconds)"),
        ("cal_residual_mv", None, 0.8, "residual with cal_en below the smallest trim step"),
    ],
    "slicer_tran": [
        ("stop_ps", 2.6e-9, None, "ran to its stop time (printed in seconds)"),
        ("decision_errors", None, 0, "2 mV and 150 mV resolved within 100 ps"),
    ],
    "pi": [],
    "tia_noise": [],
    "clk_delay": [
        ("clk_duty_pct", 40, 60, "clk toggles, duty cycle 40 to 60%"),
        ("clkb_duty_pct", 40, 60, "clkb toggles, duty cycle 40 to 60%"),
    ],
    "clk_skew": [
        ("skew_ps", -31.25, 31.25, "clk_e between clk_d and clk_db"),
        ("duty_d_ps", -12.5, 12.5, "clk_d duty cycle 40 to 60%"),
        ("duty_e_ps", -12.5, 12.5, "clk_e duty cycle 40 to 60%"),
    ],
    "div_tran": [
        ("stop_ps", 6000, None, "ran to its stop time"),
        ("ck4_period_ps", 249, 251, "ck4 divides the 125 ps clock by 2"),
        ("ck2_period_ps", 499, 501, "ck2 divides the 125 ps clock by 4"),
    ],
    "demux_r4": [
        ("stop_ps", 10000, None, "ran to its stop time"),
        ("output_changes", 1, None, "outputs move"),
        ("split_slack_min_ps", 0, None, "split-flop setup and hold slack"),
        ("ck2_rise_capture_margin_ps", 0, None, "outputs settled at the logic's ck2 rise"),
    ],
    "lane": [
        (f"{slicer}_margin_{side}_ps", None, None, f"data slicer {slicer.upper()}'s {side} time margin on the transistor lane")
        for slicer in ("d0", "d1") for side in ("early", "late")
    ],
    "lane_op": [
        # the deck prints no figure at all when the operating point fails
        ("op_converged", 1, None, "operating point of the whole lane converged"),
        ("supply_ma", None, None, "static current into the lane's supply pin"),
        ("vbn_tia", 0.2, None, "tail line biased on"),
        ("vbn_la", 0.2, None, "tail line biased on"),
        ("vbs_pi", 0.2, None, "tail line biased on"),
        ("vbs_la", 0.2, None, "tail line biased on"),
    ],
}


def run(args):
    config, _ = load_config(args.config)
    corners = [corner["name"] for corner in config.get("corner", [])]
    benches = [bench["name"] for bench in config.get("bench", [])]
    for wanted, known, kind in ((args.corner, corners, "corner"), (args.bench, benches, "bench")):
        unknown = sorted(set(wanted or []) - set(known))
        if unknown:
            raise SystemExit(f"no {kind} {', '.join(unknown)} in {args.config}")
    corners = [name for name in corners if not args.corner or name in args.corner]
    benches = [name for name in benches if not args.bench or name in args.bench]
    os.makedirs(args.runs, exist_ok=True)
    with open(os.path.join(args.runs, "commit"), "w") as file:
        file.write(commit_text(args.output) + "\n")
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        jobs = [pool.submit(run_one, args.config, args.runs, corner, bench)
                for bench in benches for corner in corners]
        for job in jobs:
            job.result()


def checks(bench, rows):
    """Each check of a bench as figure, least, greatest and basis."""
    found = []
    for figure, name in ROWS.get(bench, []):
        if name not in rows:
            raise KeyError(f"no row {name} in the included limits")
        found.append((figure, rows[name].get("min"), rows[name].get("max"), f"specification's row {name}"))
    return found + WORKING.get(bench, [])


def bound_text(least, greatest):
    if least is not None and greatest is not None:
        return f"{least:g} to {greatest:g}"
    if least is not None:
        return f"at least {least:g}"
    if greatest is not None:
        return f"at most {greatest:g}"
    return "reported"


def judge(bench, corner, runs, rows):
    """Verdict of one run, its judged lines and its failures."""
    folder = run_folder(runs, corner, bench)
    bench_folder = os.path.join(folder, "spec", bench, corner)
    log = bench_log(bench_folder) or os.path.join(bench_folder, "run.log")
    try:
        with open(folder + ".json") as file:
            status = json.load(file)
        with open(folder + ".log") as file:
            said = [line for line in file.read().splitlines() if line.startswith(f"{bench} {corner}: ")]
        with open(log) as file:
            figures = parse_figures(file.read())
    except (OSError, ValueError) as error:
        return "fail", None, [], [f"no record of the run ({error})"], None

    failures = []
    voided = status.get("exit") != 0
    if voided:
        failures.append(f"signoff sim exited with {status.get('exit')}: " + " ".join(said))
    if not figures:
        failures.append("no figures printed")
    if bench not in WORKING:
        failures.append("no checks defined for this bench")

    lines = []
    for name, least, greatest, basis in checks(bench, rows):
        limit = bound_text(least, greatest)
        if name not in figures:
            if not voided:
                failures.append(f"{name} not printed")
            lines.append((name, "missing", limit, basis, "not met"))
            continue
        ends = numbers(figures[name])
        value = shown(figures[name]) or "empty"
        if voided:
            lines.append((name, value, limit, basis, "not judged"))
            continue
        if ends is None:
            failures.append(f"{name} = {value}, not a number")
            lines.append((name, value, limit, basis, "not met"))
            continue
        met = all((least is None or end >= least) and (greatest is None or end <= greatest) for end in ends)
        if not met:
            failures.append(f"{name} = {value}, {limit} ({basis})")
        verdict = "reported" if least is None and greatest is None else "met" if met else "not met"
        lines.append((name, value, limit, basis, verdict))

    figure_text = ", ".join(f"{name}={shown(values)}" for name, values in figures.items())
    return "fail" if failures else "pass", status.get("cpu_s"), lines, failures, figure_text


def aligned(header, rows):
    widths = [max(len(str(row[i])) for row in [header] + rows) + 2 for i in range(len(header) - 1)]
    return ["".join(f"{str(cell):<{width}}" for cell, width in zip(row, widths)) + str(row[-1])
            for row in [header] + rows]


def table(args):
    config, rows = load_config(args.config)
    corners = config.get("corner", [])
    benches = [bench["name"] for bench in config.get("bench", [])]
    commit = args.commit or commit_text(args.output)
    date = args.date or datetime.date.today().isoformat()
    try:
        with open(os.path.join(args.runs, "commit")) as file:
            runs_commit = file.read().strip()
    except OSError:
        runs_commit = "unrecorded"
    made = f"at commit {commit}" if runs_commit == commit else f"from runs at commit {runs_commit}, tabled at commit {commit}"

    out = [f"Generated by make crossed {made} on {date}; edit {args.config} or tools/crossed.py, not this file.",
           "",
           f"Each bench of {args.config} ran once at each crossed corner with signoff sim on the schematic",
           "(wire loads included). Figures with a specification's row are judged by that row's limits, the",
           "others by the working bound named beside them. A run that stops or misses a figure fails, and",
           "the figures of a run that signoff sim failed are shown but not judged.",
           "",
           "Corners",
           ""]
    out += aligned(["corner", "process", "vdd (V)", "temp (C)", "res_scale", "cap_scale"],
                   [[corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}",
                     f"{corner.get('params', {}).get('res_scale', 1):g}",
                     f"{corner.get('params', {}).get('cap_scale', 1):g}"] for corner in corners])

    summary = []
    checks = []
    printed = []
    failures = []
    for bench in benches:
        for corner in corners:
            name = corner["name"]
            verdict, cpu, lines, missed, figure_text = judge(bench, name, args.runs, rows)
            summary.append([bench, name, verdict, "" if cpu is None else f"{cpu:g}"])
            checks += [[bench, name, line[0], line[1], line[2], line[4], line[3]] for line in lines]
            if figure_text is not None:
                printed.append(f"{bench} {name}: {figure_text}")
            failures += [f"{bench} {name}: {reason} (log {run_folder(args.runs, name, bench)}.log)" for reason in missed]

    out += ["", "Runs", ""] + aligned(["bench", "corner", "verdict", "CPU (s)"], summary)
    out += ["", "Checks", ""] + aligned(["bench", "corner", "figure", "value", "bound", "verdict", "basis"], checks)
    out += ["", "Failures", ""] + (failures or ["none"])
    out += ["", "Figures printed by each run's deck", ""] + printed

    with open(args.output, "w") as file:
        file.write("\n".join(line.rstrip() for line in out) + "\n")
    failed_runs = sum(1 for line in summary if line[2] == "fail")
    print(f"{len(summary)} runs, {failed_runs} failed; table in {args.output}")
    return 1 if failures else 0


def main():
    parser = argparse.ArgumentParser()
    steps = parser.add_subparsers(dest="step", required=True)
    run_parser = steps.add_parser("run")
    run_parser.add_argument("config")
    run_parser.add_argument("runs")
    run_parser.add_argument("output")
    run_parser.add_argument("-j", "--jobs", type=int, default=2)
    run_parser.add_argument("--bench", action="append", help="run this bench only (repeatable)")
    run_parser.add_argument("--corner", action="append", help="run at this corner only (repeatable)")
    table_parser = steps.add_parser("table")
    table_parser.add_argument("config")
    table_parser.add_argument("runs")
    table_parser.add_argument("output")
    table_parser.add_argument("--commit")
    table_parser.add_argument("--date")
    args = parser.parse_args()
    if args.step == "run":
        run(args)
        return 0
    return table(args)


if __name__ == "__main__":
    sys.exit(main())
