"""Crossings of the ranges"""
import argparse
import concurrent.futures
import pathlib
import re
import subprocess
import sys
import tomllib

CONFIG = "benches/crossings.toml"
OUT = pathlib.Path("build/crossings")

RANGES = ["ss_cold_3v6", "ss_hot_3v6", "ff_cold_3v0", "ff_hot_3v0", "ff_hot_wcs", "ss_cold_bcs"]
SHORTEST = ["startup", "vcm_kick", "ota1_settle", "ota2_loop", "cmp_delay", "cmp_hyst",
            "clk_gap", "lvl_up", "lvl_dn", "pd", "wakeup", "en_pulse"]
NO_DVDD = [("pd", "ff_hot_nodvdd"), ("pd", "ss_cold_nodvdd"),
           ("startup", "ff_hot_nodvdd"), ("startup", "ss_cold_nodvdd")]

ROW = re.compile(r"^(row|goal) (\S+), (.*?): (\S+) (\S*) ?\((.*?)\) at ([^;]+)(;.*)?$")


def plan(benches, corners):
    runs = [(bench, corner) for corner in RANGES for bench in SHORTEST]
    runs += NO_DVDD
    return [(b, c) for b, c in runs
            if (not benches or b in benches) and (not corners or c in corners)]


def simulate(bench, corner):
    folder = OUT / bench / corner
    folder.parent.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner,
               "--samples", "0", "--out", str(folder)]
    done = subprocess.run(command, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (OUT / bench / f"{corner}.log").write_text(log)
    return bench, corner, done.returncode, log


def judged(log):
    rows = []
    for line in log.splitlines():
        failed = re.match(r"^row (\S+), not measured: (.*)$", line.strip())
        if failed:
            rows.append((failed.group(1), "none", "", "", "missed, not measured: " + failed.group(2)[:80]))
        match = ROW.match(line.strip())
        if match:
            kind, name, status, value, unit, limit, where, spread = match.groups()
            note = f" at {where.split(' ', 1)[1]}" if " " in where else ""
            rows.append((name, value, unit, limit, status + note))
    return rows


def stretch_rows():
    with open("signoff/sdm.limits.toml", "rb") as handle:
        limits = tomllib.load(handle)
    return {row["name"] for row in limits.get("spec", []) if row.get("stretch")}


def goals():
    with open(CONFIG, "rb") as handle:
        config = tomllib.load(handle)
    targets = {}
    for goal in config.get("goal", []):
        bench, name = goal["figure"].split(".", 1)
        words = []
        if "min" in goal:
            words.append(f"at least {goal['min']}")
        if "max" in goal:
            words.append(f"at most {goal['max']}")
        targets.setdefault(bench, []).append((name, " and ".join(words)))
    return targets


def value(name, line):
    match = re.search(rf"(?:^|, ){re.escape(name)}=([^,]+)", line)
    return match.group(1) if match else "missing"


def figures(bench, log):
    for line in log.splitlines():
        if line.startswith(f"{bench} "):
            return line.split(":", 1)[1].strip()
    return ""


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bench", action="append", help="run only this bench (repeatable)")
    parser.add_argument("--corner", action="append", help="run only this crossing (repeatable)")
    parser.add_argument("--from-logs", action="store_true",
                        help="print the table from the logs of earlier runs, simulating nothing")
    parser.add_argument("--jobs", type=int, default=2, help="simulations at once, at most 2")
    args = parser.parse_args()

    runs = plan(args.bench, args.corner)
    if not runs:
        sys.exit("crossings: nothing to run")
    jobs = max(1, min(args.jobs, 2))
    if not args.from_logs:
        print(f"crossings: {len(runs)} runs, {jobs} at once, config {CONFIG}", flush=True)

    results = []
    if args.from_logs:
        for bench, corner in runs:
            log_file = OUT / bench / f"{corner}.log"
            if log_file.exists():
                log = log_file.read_text()
                results.append((bench, corner, 0, log, judged(log)))
            else:
                results.append((bench, corner, "not run", "", []))
    else:
        with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
            pending = [pool.submit(simulate, bench, corner) for bench, corner in runs]
            for future in concurrent.futures.as_completed(pending):
                bench, corner, code, log = future.result()
                rows = judged(log)
                state = "failed to run" if code and not rows else "done"
                print(f"  {bench} at {corner}: {state}", flush=True)
                results.append((bench, corner, code, log, rows))

    # print the table of judged figures, then the unjudged ones
    order = {run: index for index, run in enumerate(runs)}
    results.sort(key=lambda item: order[(item[0], item[1])])
    lines = ["| Bench | Crossing | Row or goal | Figure | Limit | Status |",
             "|---|---|---|---|---|---|"]
    failed = 0
    targets = goals()
    stretch = stretch_rows()
    for bench, corner, code, log, rows in results:
        line = figures(bench, log)
        if not line or (code and not rows):
            failed += 1
            reason = "not run" if code == "not run" else f"did not run (exit {code})"
            lines.append(f"| {bench} | {corner} | | | | {reason} |")
            continue
        for name, figure, unit, limit, status in rows:
            if "missed" in status and name not in stretch:
                failed += 1
            lines.append(f"| {bench} | {corner} | {name} | {figure} {unit} | {limit} | {status} |")
        for name, target in targets.get(bench, []):
            lines.append(f"| {bench} | {corner} | {name} | {value(name, line)} | {target} | budget target, not judged by signoff sim |")
        if not rows and bench not in targets:
            lines.append(f"| {bench} | {corner} | | see the figures below | | no row or target |")
    table = "\n".join(lines)
    print(table)
    (OUT / "table.md").write_text(table + "\n")

    print("figures of each run:")
    for bench, corner, code, log, rows in results:
        print(f"  {bench} at {corner}: {figures(bench, log)}")
    print(f"crossings: {failed} rows missed or runs failed, table in {OUT / 'table.md'}")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
