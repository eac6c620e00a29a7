#!/usr/bin/env python3
import argparse
import concurrent.futures
import csv
import datetime
import glob
import json
import math
import os
import re
import shlex
import shutil
import subprocess
import sys
import textwrap
import tomllib

from benchruns import bench_log, commit_text, load_config, parse_figures, run_folder, run_one

CONFIG = "signoff/lane.toml"
WIRE_LOAD = "0.15f"
COLUMNS = {"x1": ("1x", WIRE_LOAD), "x2": ("2x", "0.3f")}
ROUTES = {"x1": 1, "x2": 2}

# figures the report names that no row carries, as bench, figure, unit and meaning
FIGURES = [
    ("lane", "margin_early_ps", "ps", "sampling instant to the early edge of the slicer-input eye"),
    ("lane", "margin_late_ps", "ps", "sampling instant to the late edge of the slicer-input eye"),
]

# rows the report names before the configuration holds them
AWAITED = [("tia_phase_margin", "phase margin of the TIA's loop")]

# figures of the lane model, whose parameters are measured on the schematic
MODEL_BENCHES = {"model"}
MODEL_FIGURES = {"lane.eye_agreement_pct", "lane.model_eye_folded_mv"}

ROUTE_LINE = re.compile(r"(\.subckt\s+route\s+.*\broutes=)(\d+)\s*", re.IGNORECASE)
LOAD_LINE = re.compile(r"(\s*Cw_\S+\s+\S+\s+\S+\s+)\{(\S+)\*cap_scale\}\s*", re.IGNORECASE)


class Refused(Exception):
    pass


def wire_loads(tree):
    """Every wire load of tree/circuits/*.sp as path, line index and value."""
    loads = []
    faults = []
    for path in sorted(glob.glob(os.path.join(tree, "circuits", "*.sp"))):
        with open(path) as file:
            lines = file.read().split("\n")
        for index, line in enumerate(lines):
            if not line.lstrip().lower().startswith("cw_"):
                continue
            match = LOAD_LINE.fullmatch(line)
            continued = index + 1 < len(lines) and lines[index + 1].lstrip().startswith("+")
            if not match or continued:
                faults.append(f"{path}:{index + 1}: {line.strip()}")
                continue
            loads.append((path, index, match.group(2)))
    if faults:
        raise Refused("wire loads of an unexpected form:\n  " + "\n  ".join(faults))
    if not loads:
        raise Refused(f"no wire loads (Cw_ lines) in {tree}/circuits/*.sp")
    return loads


def set_wire_loads(tree, value):
    """Sets every wire load of the copy to value*cap_scale; the count of loads by file."""
    loads = wire_loads(tree)
    others = [f"{path}:{index + 1}: {{{found}*cap_scale}}" for path, index, found in loads if found != WIRE_LOAD]
    if others:
        raise Refused(f"wire loads other than {{{WIRE_LOAD}*cap_scale}}:\n  " + "\n  ".join(others))

    counts = {}
    for path in sorted({path for path, _, _ in loads}):
        with open(path) as file:
            lines = file.read().split("\n")
        for _, index, _ in [load for load in loads if load[0] == path]:
            match = LOAD_LINE.fullmatch(lines[index])
            lines[index] = f"{match.group(1)}{{{value}*cap_scale}}"
        if value != WIRE_LOAD:
            with open(path, "w") as file:
                file.write("\n".join(lines))
        counts[os.path.relpath(path, tree)] = sum(1 for load in loads if load[0] == path)

    wrong = [load for load in wire_loads(tree) if load[2] != value]
    if wrong:
        raise Refused(f"{len(wrong)} wire loads still differ from {value} after the change")
    return counts


def set_routes(tree, factor):
    """Sets the route multiplier of tree/circuits/route.sp, the lane top's inter-block routes."""
    path = os.path.join(tree, "circuits", "route.sp")
    if not os.path.isfile(path):
        raise Refused(f"no route cell in {path}")
    with open(path) as file:
        lines = file.read().split("\n")
    found = [index for index, line in enumerate(lines) if ROUTE_LINE.fullmatch(line)]
    if len(found) != 1:
        raise Refused(f"{path}: {len(found)} route definitions with a routes= multiplier, want 1")
    match = ROUTE_LINE.fullmatch(lines[found[0]])
    if match.group(2) != "1":
        raise Refused(f"{path}: routes={match.group(2)} in the tracked files, want 1")
    lines[found[0]] = f"{match.group(1)}{factor}"
    with open(path, "w") as file:
        file.write("\n".join(lines))


def record_folder(work, column):
    return os.path.join(work, column, "build", "wireloads")


def copy(args):
    """A copy of the tracked files with every wire load set for the column."""
    label, value = COLUMNS[args.column]
    source = os.path.abspath(args.source)
    tree = os.path.join(args.work, args.column)
    listed = subprocess.run(["git", "ls-files", "-z"], cwd=source, capture_output=True)
    if listed.returncode != 0:
        raise Refused("git ls-files failed: " + listed.stderr.decode().strip())
    names = [name for name in listed.stdout.decode().split("\0") if name]
    if not names:
        raise Refused(f"no tracked files in {source}")

    if os.path.exists(tree):
        shutil.rmtree(tree)
    for name in names:
        origin = os.path.join(source, name)
        if not os.path.lexists(origin):
            raise Refused(f"tracked file {name} is missing from {source}")
        target = os.path.join(tree, name)
        os.makedirs(os.path.dirname(target), exist_ok=True)
        shutil.copy2(origin, target, follow_symlinks=False)

    counts = set_wire_loads(tree, value)
    set_routes(tree, ROUTES[args.column])

    # the benches' loads on their own nets stay as they are, and the report names them
    kept = {}
    for name in names:
        if name.startswith("benches/") and os.path.isfile(os.path.join(tree, name)):
            with open(os.path.join(tree, name), errors="replace") as file:
                found = sum(1 for line in file if re.match(r"\s*Cw_", line, re.IGNORECASE))
            if found:
                kept[name] = found

    os.makedirs(record_folder(args.work, args.column), exist_ok=True)
    record = {
        "column": label,
        "wire_load": value,
        "loads": sum(counts.values()),
        "files": counts,
        "routes": ROUTES[args.column],
        "bench_loads": kept,
        "commit": commit_text(args.output, cwd=source),
        "date": datetime.datetime.now().astimezone().isoformat(timespec="seconds"),
    }
    with open(os.path.join(record_folder(args.work, args.column), "copy.json"), "w") as file:
        json.dump(record, file, indent=1)
    print(f"{label}: {record['loads']} wire loads at {{{value}*cap_scale}} in {tree}")


def corner_names(config, root="."):
    """The corners of a configuration and of its include."""
    corners = [corner["name"] for corner in config.get("corner", [])]
    include = config.get("include")
    if include:
        with open(os.path.join(root, include), "rb") as file:
            corners += [corner["name"] for corner in tomllib.load(file).get("corner", [])]
    return corners


def selection(config, rows, benches=None):
    """Benches that carry a row and run at corners, and those left out with their reason."""
    carried = {row["figure"].split(".")[0] for row in rows.values()}
    chosen, left_out = [], {}
    for bench in config.get("bench", []):
        name = bench["name"]
        if name not in carried:
            continue
        if "no_corners" in bench:
            left_out[name] = bench["no_corners"]
        else:
            chosen.append(name)
    if benches:
        unknown = [name for name in benches if name not in chosen]
        if unknown:
            raise Refused("not a bench with corners that carries a row: " + ", ".join(unknown))
        chosen = [name for name in chosen if name in benches]
    return chosen, left_out


def netlist_loads(folder):
    """The count of each wire-load value in a run's cell netlists."""
    counts = {}
    for path in glob.glob(os.path.join(folder, "netlists", "*.spice")):
        with open(path) as file:
            for line in file:
                if line.lstrip().lower().startswith("cw_"):
                    match = LOAD_LINE.fullmatch(line.rstrip("\n"))
                    value = match.group(2) if match else line.strip()
                    counts[value] = counts.get(value, 0) + 1
    return counts


def foreign_includes(folder, tree):
    """Circuits that a run's decks include from outside the copy."""
    found = set()
    for path in glob.glob(os.path.join(folder, "spec", "*", "*", "*.sp")):
        with open(path, errors="replace") as file:
            for line in file:
                words = line.split()
                if len(words) == 2 and words[0].lower() == ".include" and "/circuits/" in words[1]:
                    included = os.path.abspath(os.path.join(os.path.dirname(path), words[1]))
                    if os.path.commonpath([included, tree]) != tree:
                        found.add(words[1])
    return sorted(found)


def run_and_check(tree, runs, corner, bench, value, environment):
    config = os.path.join(tree, CONFIG)
    run_one(config, runs, corner, bench, cwd=tree, env=environment)
    folder = run_folder(runs, corner, bench)
    with open(folder + ".json") as file:
        status = json.load(file)

    # signoff and the command benches take the circuits from the folder they run in, which the run's own
    # netlists and decks must confirm
    found = netlist_loads(folder)
    foreign = foreign_includes(folder, tree)
    if list(found) != [value]:
        status["netlist_fault"] = f"cell netlists hold wire loads {found or 'none'}, not {{{value}*cap_scale}}"
    elif foreign:
        status["netlist_fault"] = "decks include circuits from outside the copy: " + ", ".join(foreign)
    else:
        status["netlist_loads"] = {"value": value, "count": found[value]}
    with open(folder + ".json", "w") as file:
        json.dump(status, file)


def run(args):
    columns = args.columns
    environment = {key: text for key, text in os.environ.items() if key != "LANE_STANDIN"}
    jobs = []
    for column in columns:
        shown_tree = os.path.join(args.work, column)
        tree = os.path.abspath(shown_tree)
        with open(os.path.join(record_folder(args.work, column), "copy.json")) as file:
            made = json.load(file)
        config, rows = load_config(os.path.join(tree, CONFIG), root=tree)
        benches, left_out = selection(config, rows, args.bench)
        corners = corner_names(config, tree)
        if args.corner:
            unknown = [name for name in args.corner if name not in corners]
            if unknown:
                raise Refused("not a corner of the configuration: " + ", ".join(unknown))
            corners = [name for name in corners if name in args.corner]

        build = subprocess.run(["make", "-s", "meas", "model"], cwd=tree, capture_output=True, text=True)
        with open(os.path.join(record_folder(args.work, column), "build.log"), "w") as file:
            file.write(build.stdout + build.stderr)
        if build.returncode != 0:
            raise Refused(f"make meas model failed in {tree}; see {record_folder(args.work, column)}/build.log")

        minutes = {bench["name"]: bench.get("minutes", 0) for bench in config.get("bench", [])}
        runs = os.path.abspath(record_folder(args.work, column))
        record = {
            "benches": benches,
            "corners": corners,
            "left_out": left_out,
            "jobs": args.jobs,
            "invocation": args.invocation,
            "command": f"signoff sim {shown_tree}/{CONFIG} BENCH --corner CORNER --out {shown_tree}/build/wireloads/CORNER/BENCH",
            "started": datetime.datetime.now().astimezone().isoformat(timespec="seconds"),
        }
        with open(os.path.join(runs, "runs.json"), "w") as file:
            json.dump(record, file, indent=1)
        jobs += [(minutes[bench], tree, runs, corner, bench, made["wire_load"]) for bench in benches for corner in corners]

    # longest benches first, so the last to finish are short
    jobs.sort(key=lambda job: -job[0])
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = [pool.submit(run_and_check, *job[1:], environment) for job in jobs]
        for future in futures:
            future.result()

    for column in columns:
        path = os.path.join(record_folder(args.work, column), "runs.json")
        with open(path) as file:
            record = json.load(file)
        record["finished"] = datetime.datetime.now().astimezone().isoformat(timespec="seconds")
        with open(path, "w") as file:
            json.dump(record, file, indent=1)


def read_values(path):
    """A signoff values.csv as value by row and corner; a garbled file raises."""
    try:
        with open(path, newline="") as file:
            reader = csv.DictReader(file)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise Refused(f"{path} lacks the columns row, where and value")
            values = {}
            for record in reader:
                key = (record["row"], record["where"])
                if None in record.values() or None in record:
                    raise Refused(f"{path}: line {reader.line_num} has another count of fields")
                if key in values:
                    raise Refused(f"{path}: row {key[0]} at {key[1]} is given twice")
                try:
                    value = float(record["value"])
                except ValueError:
                    raise Refused(f"{path}: row {key[0]} at {key[1]}: {record['value']!r} is not a number")
                if not math.isfinite(value):
                    raise Refused(f"{path}: row {key[0]} at {key[1]}: {record['value']} is not finite")
                values[key] = value
    except OSError as error:
        raise Refused(f"values file unreadable: {error}")
    return values


class Column:
    def __init__(self, label, from_file=False):
        self.label = label
        self.from_file = from_file
        self.values = {}
        self.figures = {}
        self.failed = {}
        self.unmeasured = {}
        self.ran = set()
        self.corners = []
        self.command = None
        self.jobs = None


def run_column(work, column, rows):
    """A column from the runs of a copy."""
    label = COLUMNS[column][0]
    records = record_folder(work, column)
    result = Column(label)
    try:
        with open(os.path.join(records, "copy.json")) as file:
            made = json.load(file)
        with open(os.path.join(records, "runs.json")) as file:
            runs = json.load(file)
    except (OSError, ValueError) as error:
        raise Refused(f"no record of the {label} runs ({error})")
    result.corners = runs["corners"]
    result.benches = runs["benches"]
    result.left_out = runs["left_out"]
    result.commit = made["commit"]
    result.date = runs.get("started", made["date"])[:10]
    result.made = f"signoff sim on a copy with wire loads of ``{{{made['wire_load']}*cap_scale}}`` ({made['loads']} loads)"
    result.command = runs["command"]
    result.jobs = runs.get("jobs")
    result.invocation = runs.get("invocation", "unrecorded")

    for bench in runs["benches"]:
        bench_rows = [name for name, row in rows.items() if row["figure"].split(".")[0] == bench]
        for corner in runs["corners"]:
            result.ran.add((bench, corner))
            folder = run_folder(records, corner, bench)
            reason = read_run(folder, bench, corner, bench_rows, made["wire_load"], result)
            if reason:
                result.failed[bench, corner] = f"{reason} (log {folder}.log)"
    return result


def read_run(folder, bench, corner, bench_rows, wire_load, result):
    """Reads one run into the column; the reason if it failed."""
    try:
        with open(folder + ".json") as file:
            status = json.load(file)
        with open(folder + ".log") as file:
            said = file.read().splitlines()
    except (OSError, ValueError) as error:
        return f"no record of the run ({error})"

    summary = " ".join(line[len(f"{bench} {corner}: "):] for line in said if line.startswith(f"{bench} {corner}: "))
    if "netlist_fault" in status:
        return status["netlist_fault"]
    if status.get("netlist_loads", {}).get("value") != wire_load:
        return "the cell netlists' wire loads were not checked"

    # signoff sim exits with 1 when a row is missed, which the values still show
    if status.get("exit") not in (0, 1):
        return f"signoff sim exited with {status.get('exit')}: {summary or 'no summary'}"
    try:
        values = read_values(os.path.join(folder, "spec", "values.csv"))
    except Refused as error:
        return str(error)
    measured = {key: value for key, value in values.items() if key[1] == corner and key[0] in bench_rows}
    if bench_rows and not measured:
        return f"signoff sim exited with {status.get('exit')} and measured no row: {summary or 'no summary'}"
    result.values.update(measured)

    for line in said:
        match = re.match(r"row (\S+), not measured: (.*)", line)
        if match and match.group(1) in bench_rows:
            result.unmeasured[match.group(1), corner] = match.group(2)

    log = bench_log(os.path.join(folder, "spec", bench, corner))
    if log is None:
        return f"no run log (neither run.log nor command.log in {os.path.join(folder, 'spec', bench, corner)})"
    with open(log) as file:
        result.figures[bench, corner] = parse_figures(file.read())
    return None


def values_column(path, run_name, commit, date, config_corners, rows, benches):
    """The 1x column from a values file of a whole sign-off run."""
    result = Column("1x", from_file=True)
    result.values = read_values(path)
    unknown = sorted({name for name, _ in result.values if name not in rows})
    if unknown:
        raise Refused(f"{path} holds rows that the configuration lacks: " + ", ".join(unknown))
    wheres = {where for _, where in result.values}
    strange = sorted(wheres - set(config_corners))
    if strange:
        raise Refused(f"{path} holds corners that the configuration lacks: " + ", ".join(strange))
    result.corners = [corner for corner in config_corners if corner in wheres]
    result.commit = commit
    result.date = date
    result.made = f"values file of {run_name} ({path})"

    # a whole run keeps each bench's log beside its values file
    folder = os.path.dirname(path)
    for bench in benches:
        for corner in config_corners:
            log = bench_log(os.path.join(folder, bench, corner))
            if log is not None:
                with open(log) as file:
                    result.figures[bench, corner] = parse_figures(file.read())
                result.ran.add((bench, corner))
    return result


def shown(value):
    if value == 0:
        return "0"
    if abs(value) < 1e-3 or abs(value) >= 1e5:
        return f"{value:.2e}"
    return f"{value:.4g}"


def signed(value):
    text = shown(value)
    return text if text.startswith("-") or text == "0" else "+" + text


def is_rate(row):
    return "max" in row and "min" not in row and 0 < row["max"] < 1e-6


def limit_text(row):
    if "min" in row and "max" in row:
        text = f"{shown(row['min'])} to {shown(row['max'])}"
    elif "max" in row:
        text = f"at most {shown(row['max'])}"
    elif "min" in row:
        text = f"at least {shown(row['min'])}"
    else:
        text = "reported"
    return text + (" (stretch)" if row.get("stretch") else "")


def margin(row, value):
    """Distance to the row's limit, in decades below it for an error rate; None without a limit."""
    if is_rate(row):
        return math.inf if value <= 0 else math.log10(row["max"] / value)
    ends = []
    if "max" in row:
        ends.append(row["max"] - value)
    if "min" in row:
        ends.append(value - row["min"])
    return min(ends) if ends else None


def margin_text(row, value):
    found = margin(row, value)
    if found is None:
        return "no limit"
    if is_rate(row):
        return "over 300 decades" if found == math.inf else f"{found:.0f} decades"
    return shown(found)


def difference_text(row, first, second):
    if is_rate(row):
        if first == second:
            return "0"
        if first <= 0 or second <= 0:
            return "not comparable (a value of 0)"
        return f"{math.log10(second / first):+.0f} decades"
    return signed(second - first)


def source_of(bench, figure):
    if bench in MODEL_BENCHES:
        return "model, parameters from the schematic"
    if f"{bench}.{figure}" in MODEL_FIGURES:
        return "model against the schematic"
    return "schematic"


def cell(column, key, run_key, row=None):
    """A column's value of a row or figure at a corner, as number and text."""
    absent = "not in the values file" if column.from_file else "not measured"
    if run_key in column.failed:
        return None, "failed run"
    if row is not None and key in column.values:
        return column.values[key], shown(column.values[key])
    if run_key not in column.ran:
        return None, absent if column.from_file else "not run"
    if row is not None:
        return None, absent
    found = column.figures.get(run_key, {}).get(key[0])
    if not found:
        return None, absent
    try:
        value = float(found[-1])
    except ValueError:
        return None, f"{found[-1]} (not a number)"
    if not math.isfinite(value) or len(found) > 1:
        return None, " ".join(found) + " (not one number)"
    return value, shown(value)


def table_lines(config, rows, first, second, left_out, chosen, corners):
    """The figures table as rows of cells."""
    benches = {bench["name"] for bench in config.get("bench", [])}
    lines = []
    for name, row in rows.items():
        bench, figure = row["figure"].split(".", 1)
        if bench in left_out:
            continue
        title = f"``{name}``" + (f" ({row['unit']})" if row.get("unit") else "")
        if bench not in benches:
            lines.append([title, "", limit_text(row), "not measured", "not measured", "", "", "",
                          f"no bench {bench} in the configuration"])
            continue
        if bench not in chosen:
            lines.append([title, "", limit_text(row), "not run", "not run", "", "", "", source_of(bench, figure)])
            continue
        judged = row.get("corners", corners)
        for corner in corners:
            where = corner if corner in judged else f"{corner}, not judged"
            one, one_text = cell(first, (name, corner), (bench, corner), row)
            two, two_text = cell(second, (name, corner), (bench, corner), row)
            both = one is not None and two is not None
            lines.append([title, where, limit_text(row), one_text, two_text,
                          difference_text(row, one, two) if both else "",
                          margin_text(row, one) if one is not None else "",
                          margin_text(row, two) if two is not None else "",
                          source_of(bench, figure)])

    for bench, figure, unit, _ in FIGURES:
        title = f"``{bench}.{figure}`` ({unit})"
        if bench not in chosen:
            lines.append([title, "", "no row", "not run", "not run", "", "", "", source_of(bench, figure)])
            continue
        for corner in corners:
            one, one_text = cell(first, (figure, corner), (bench, corner))
            two, two_text = cell(second, (figure, corner), (bench, corner))
            lines.append([title, corner, "no row", one_text, two_text,
                          signed(two - one) if one is not None and two is not None else "", "", "",
                          source_of(bench, figure)])

    for name, _ in AWAITED:
        if name not in rows:
            lines.append([f"``{name}``", "", "no row yet", "not measured", "not measured", "", "", "",
                          "no bench prints it yet"])
    return lines


def list_table(title, header, lines):
    out = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for line in [header] + lines:
        out.append(f"   * - {line[0]}".rstrip())
        out += [f"     - {text}".rstrip() for text in line[1:]]
    return out


def base_column(args, config, rows, chosen):
    missing = [option for option, value in [("--base-run", args.base_run), ("--base-commit", args.base_commit),
                                            ("--base-date", args.base_date)] if not value]
    if missing:
        raise Refused("a values file as the 1x column needs " + ", ".join(missing))
    return values_column(args.base_values, args.base_run, args.base_commit, args.base_date,
                         corner_names(config), rows, chosen)


def table(args):
    config, rows = load_config(args.config)
    config_corners = corner_names(config)
    second = run_column(args.work, "x2", rows)
    chosen, left_out = second.benches, second.left_out
    if args.base_values:
        first = base_column(args, config, rows, chosen)
    else:
        first = run_column(args.work, "x1", rows)
        if (first.benches, first.corners) != (second.benches, second.corners):
            raise Refused("the 1x and 2x runs cover other benches or corners")
    corners = second.corners

    with open(os.path.join(record_folder(args.work, "x2"), "copy.json")) as file:
        made = json.load(file)
    loads = made["loads"]
    kept = made.get("bench_loads")
    if kept is None:
        kept_text = ""
    elif kept:
        kept_text = ("The loads that the benches place on nets of their own are unchanged (" +
                     ", ".join(f"{count} in ``{name}``" for name, count in sorted(kept.items())) + ").")
    else:
        kept_text = "No bench places a wire load of its own."

    out = [f".. generated by tools/wireloads.py (make wireloads) from the runs named below; do not edit",
           "",
           "Margins with doubled wire loads",
           "===============================",
           "",
           f"Every internal net of the circuits carries an estimated wire load of 0.15 fF, multiplied by the "
           f"corner's cap_scale. The table holds each figure of the specification's rows with those loads (1x) "
           f"and with every one of them doubled to 0.3 fF (2x). The 2x netlists come from a copy of the project in "
           f"which the script changed all {loads} wire loads of ``circuits/*.sp`` and set the multiplier of "
           f"the lane top's inter-block routes (``circuits/route.sp``) to 2, so each route's resistance and "
           f"capacitance double with them, and the circuits "
           f"carry no switch for it. {kept_text}".rstrip(),
           "",
           "A margin is the distance from the figure to the row's limit, negative when the row is missed, and "
           "for an error rate it is counted in decades below the limit. Corners outside a row's own corners "
           "are marked not judged. Figures of the lane model are marked model, and the model's parameters "
           "were measured on the schematic in the same run at the same corner.",
           "",
           "Runs",
           "----",
           ""]
    out += list_table("Runs of each column", ["Column", "Made by", "Commit", "Date", "Corners"],
                      [[column.label, column.made, column.commit, column.date, ", ".join(column.corners)]
                       for column in (first, second)])
    out.append("")
    if first.commit != second.commit:
        out += [f"The columns come from different commits ({first.commit} and {second.commit}), so a "
                "difference holds any change between them as well as the wire loads.", ""]
    if first.from_file:
        out += [f"The 1x column is the values file of {args.base_run}, and only the 2x copy was run.", ""]
    else:
        same = " at the same commit" if first.commit == second.commit else ""
        out += [f"Both columns were run by the same tool{same}, the 1x column on a copy whose wire loads were "
                "left as they are.", ""]
    out += [f"Each run was the command below, started from inside its copy with one ngspice thread a run "
            f"and {second.jobs} runs at a time by ``{second.invocation}``. The benches run were "
            f"{', '.join(chosen)}.",
            "",
            "::",
            ""]
    out += [f"   {column.command}" for column in (first, second) if column.command]
    out += ["",
            "Figures",
            "-------",
            ""]
    out += list_table("Figures at 1x and 2x wire loads",
                      ["Figure", "Corner", "Limit", "1x", "2x", "2x - 1x", "Margin 1x", "Margin 2x", "Source"],
                      table_lines(config, rows, first, second, left_out, chosen, corners))

    notes = sorted({f"{column.label}, ``{name}`` at {corner}: {reason}"
                    for column in (first, second) for (name, corner), reason in column.unmeasured.items()
                    if (name, corner) not in column.values})
    if notes:
        out += ["", "Rows that signoff sim left unmeasured in runs that otherwise ran:", ""]
        out += [f"- {note}" for note in notes]

    out += ["", "Benches left out", "----------------", ""]
    if left_out:
        out += ["These benches carry rows but no corner bears on them, so they carry no wire load and were not run.", ""]
        out += list_table("Benches not run", ["Bench", "Reason"], [[name, reason] for name, reason in left_out.items()])
    else:
        out.append("None.")

    failures = [f"{column.label}, {bench} at {corner}: {reason}"
                for column in (first, second) for (bench, corner), reason in sorted(column.failed.items())]
    out += ["", "Failed runs", "-----------", ""]
    out += [f"- {failure}" for failure in failures] if failures else ["None."]

    # paragraphs wrapped, tables and literal lines kept whole
    text = []
    for line in out:
        if len(line) > 78 and not line.startswith((" ", "-", ".. ")):
            text += textwrap.wrap(line, 78, break_long_words=False, break_on_hyphens=False)
        else:
            text.append(line.rstrip())
    with open(args.output, "w") as file:
        file.write("\n".join(text) + "\n")
    print(f"{len(failures)} failed runs; report in {args.output}")
    return 1 if failures else 0


def main():
    parser = argparse.ArgumentParser(description="margins with the wire loads doubled, from copies of the project")
    steps = parser.add_subparsers(dest="step", required=True)

    def selected(step):
        step.add_argument("-j", "--jobs", type=int, default=2)
        step.add_argument("--bench", action="append", help="a bench that carries a row (default: all)")
        step.add_argument("--corner", action="append", help="a corner (default: all)")

    def based(step):
        step.add_argument("--config", default=CONFIG)
        step.add_argument("--base-values", help="values.csv of a whole sign-off run as the 1x column")
        step.add_argument("--base-run", help="the run that made that file")
        step.add_argument("--base-commit")
        step.add_argument("--base-date")

    copy_step = steps.add_parser("copy")
    copy_step.add_argument("work")
    copy_step.add_argument("column", choices=sorted(COLUMNS))
    copy_step.add_argument("--source", default=".")
    copy_step.add_argument("--output", default="doc/wireloads.rst")
    run_step = steps.add_parser("run")
    run_step.add_argument("work")
    run_step.add_argument("columns", nargs="+", choices=sorted(COLUMNS))
    selected(run_step)
    table_step = steps.add_parser("table")
    table_step.add_argument("work")
    table_step.add_argument("output")
    based(table_step)
    all_step = steps.add_parser("all")
    all_step.add_argument("work")
    all_step.add_argument("output")
    selected(all_step)
    based(all_step)

    args = parser.parse_args()
    args.invocation = "python3 tools/wireloads.py " + " ".join(shlex.quote(word) for word in sys.argv[1:])
    try:
        if args.step == "copy":
            copy(args)
            return 0
        if args.step == "run":
            run(args)
            return 0
        if args.step == "table":
            return table(args)

        columns = ["x2"] if args.base_values else ["x1", "x2"]
        if args.base_values:
            config, rows = load_config(args.config)
            base_column(args, config, rows, selection(config, rows, args.bench)[0])
        for column in columns:
            copy(argparse.Namespace(work=args.work, column=column, source=".", output=args.output))
        run(argparse.Namespace(work=args.work, columns=columns, jobs=args.jobs, bench=args.bench, corner=args.corner,
                               invocation=args.invocation))
        return table(args)
    except Refused as error:
        print(f"wireloads: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
