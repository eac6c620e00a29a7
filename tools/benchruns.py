import json
import math
import os
import re
import subprocess
import tomllib


def load_config(path, root="."):
    """A configuration and its rows by name, from its include and its own [[spec]] tables."""
    with open(path, "rb") as file:
        config = tomllib.load(file)
    rows = {}
    include = config.get("include")
    if include:
        with open(os.path.join(root, include), "rb") as file:
            rows = {row["name"]: row for row in tomllib.load(file).get("spec", [])}
    for row in config.get("spec", []):
        if row["name"] in rows:
            raise KeyError(f"row {row['name']} is in {path} and in its include")
        rows[row["name"]] = row
    return config, rows


def run_folder(runs, corner, bench):
    return os.path.join(runs, corner, bench)


def bench_log(folder):
    """A deck bench's log is run.log, a command bench's command.log; None when neither is there."""
    for name in ("run.log", "command.log"):
        path = os.path.join(folder, name)
        if os.path.exists(path):
            return path
    return None


def run_one(config_path, runs, corner, bench, cwd=None, env=None):
    """signoff sim of one bench at one corner, its output in runs/CORNER/BENCH.log and its exit
    status and CPU time in runs/CORNER/BENCH.json."""
    folder = run_folder(runs, corner, bench)
    os.makedirs(os.path.dirname(folder), exist_ok=True)
    status_path = folder + ".json"
    if os.path.exists(status_path):
        os.remove(status_path)

    command = ["signoff", "sim", config_path, bench, "--corner", corner, "--out", folder]
    with open(folder + ".log", "w") as log:
        process = subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT, cwd=cwd, env=env)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)

    with open(status_path, "w") as file:
        json.dump({"exit": process.returncode, "cpu_s": round(usage.ru_utime + usage.ru_stime, 1)}, file)
    print(f"{bench} {corner}: exit {process.returncode}", flush=True)
    return process.returncode


def parse_figures(text):
    """Every 'name = value' line of an ngspice log, values kept in order by name."""
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"([A-Za-z_][A-Za-z0-9_]*)\s+=\s*(\S*)(\s+.*)?", line)
        if match:
            figures.setdefault(match.group(1), []).append(match.group(2))
    return figures


def numbers(values):
    """The figure's values as finite numbers, or None if any is not one."""
    try:
        ends = [float(value) for value in values]
    except ValueError:
        return None
    return ends if all(math.isfinite(end) for end in ends) else None


def shown(values):
    ends = numbers(values)
    if ends is None or len(set(ends)) == 1:
        return values[0] if len(set(values)) == 1 else "..".join(values)
    return f"{min(ends):g}..{max(ends):g}"


def commit_text(output, cwd=None):
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, cwd=cwd)
    if head.returncode != 0:
        raise RuntimeError("git rev-parse failed: " + head.stderr.strip())
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True, cwd=cwd).stdout.split("\n")
    changed = [line for line in dirty if line.strip() and not line.endswith(" " + output)]
    return head.stdout.strip() + (" with uncommitted changes" if changed else "")
