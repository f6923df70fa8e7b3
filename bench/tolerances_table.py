#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# tolerances_table.py  table of the Newton tolerance study
# ---------------------------------------------------------------------------
"""usage: tolerances_table.py --out FOLDER --runs FOLDER

Reads the study's status (FOLDER/status.txt), each run's printed figures
(FOLDER/BENCH-CORNER-SETTING.txt) and the ngspice logs of its run folder
(RUNS/BENCH-CORNER-tolerances_SETTING), and prints a Markdown table of
accepted and rejected time points, Newton iterations, CPU and the judged
figures, each with its move against the default setting."""

import argparse
import re
import sys
from pathlib import Path

NUMBER = re.compile(r"^\s*([A-Za-z0-9_]+)\s*=\s*([-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?)\s*$")

# judged figures of each bench, and the largest move that keeps a setting
FIGURES = {
    "loop": ["lock_error_ps", "static_error_ps", "start_error_ps", "power_mw", "model_error_pct"],
    "line": ["f_min_ghz", "f_max_ghz", "overlap_pct"],
    "rotator": ["min_step_ps", "inl_ps", "extra_edges"],
    "lane_mc": ["duty_min_pct", "duty_max_pct"],
}
LOG_COUNTS = {
    "accepted": "Accepted timepoints",
    "rejected": "Rejected timepoints",
    "iterations": "Transient iterations",
}


def fail(message):
    sys.exit(f"tolerances_table.py: {message}")


def figures(path):
    found = {}
    for line in path.read_text().splitlines():
        match = NUMBER.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def cost(folder):
    """Sums the counts and CPU seconds of every ngspice run in a run folder.
    A run is a .log with transient counts beside a .cpu of the same name,
    and a bench's copy of a log under a second name is counted once."""
    totals = {name: 0 for name in LOG_COUNTS} | {"cpu": 0.0, "runs": 0, "aborted": 0}
    seen = set()
    for log in sorted(folder.rglob("*.log")):
        text = log.read_text(errors="replace")
        if "Transient timepoints" not in text or text in seen:
            continue
        seen.add(text)
        cpu_file = log.with_suffix(".cpu")
        if cpu_file.is_file():
            try:
                totals["cpu"] += float(cpu_file.read_text().split()[0])
            except (ValueError, IndexError):
                fail(f"{cpu_file} holds no CPU seconds")
        elif re.search(r"simulation\(s\) aborted", text):
            # A run that aborted and was repeated keeps its log alone. ngspice
            # runs on one thread in its own slot, so its elapsed time stands
            # for its CPU.
            match = re.search(r"^Total elapsed time \(seconds\) = ([0-9.]+)", text, re.M)
            if not match:
                fail(f"{log} has no elapsed time")
            totals["cpu"] += float(match.group(1))
            totals["aborted"] += 1
        else:
            continue
        for name, label in LOG_COUNTS.items():
            match = re.search(rf"^{label}\s*=\s*(\d+)", text, re.M)
            if not match:
                fail(f"{log} has no line '{label}'")
            totals[name] += int(match.group(1))
        totals["runs"] += 1
    return totals


def span_move(folder, reference):
    """Largest move of the line's lag-corrected span table in ps, each span
    against the reference band's spans interpolated at its vctrl."""
    tables = []
    for path in (folder / "span.tsv", reference / "span.tsv"):
        if not path.is_file():
            fail(f"{path} is missing")
        bands = {}
        for line in path.read_text().splitlines()[1:]:
            if line.strip():
                band, vctrl, span = line.split()[:3]
                bands.setdefault(band, []).append((float(vctrl), float(span)))
        tables.append(bands)
    moves = []
    for band, points in tables[0].items():
        others = sorted(tables[1].get(band, []))
        for vctrl, span in points:
            for (v0, s0), (v1, s1) in zip(others, others[1:]):
                if v0 <= vctrl <= v1 and v1 > v0:
                    moves.append(abs(span - (s0 + (s1 - s0) * (vctrl - v0) / (v1 - v0))))
                    break
    if not moves:
        fail(f"{folder} and {reference} share no span range")
    return max(moves) * 1e12


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", required=True, type=Path)
    parser.add_argument("--runs", required=True, type=Path)
    args = parser.parse_args()

    status_path = args.out / "status.txt"
    if not status_path.is_file():
        fail(f"{status_path} is missing")
    entries = []
    for number, line in enumerate(status_path.read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != 5 or not fields[3].isdigit():
            fail(f"{status_path}:{number} is not 'bench corner setting status revision'")
        entries.append(fields)

    by_run = {}
    for bench, corner, setting, status, revision in entries:
        by_run[(bench, corner, setting)] = (int(status), revision)

    print("| Bench | Corner | Setting | Runs (aborted) | Accepted | Rejected | Iterations | CPU s | Figures (move against default) |")
    print("|---|---|---|---|---|---|---|---|---|")
    for (bench, corner, setting), (status, revision) in sorted(by_run.items(), key=lambda item: (
            item[0][0], ["tt", "ss", "ff"].index(item[0][1]), item[0][2] != "default", item[0][2])):
        output = args.out / f"{bench}-{corner}-{setting}.txt"
        if status != 0:
            print(f"| {bench} | {corner} | {setting} | failed (exit {status}, {output.name}) | | | | | |")
            continue
        folder = args.runs / f"{bench}-{corner}-tolerances_{setting.replace('=', '_').replace(',', '_')}"
        if not folder.is_dir():
            fail(f"{folder} is missing")
        totals = cost(folder)
        printed = figures(output)
        reference = {}
        if setting != "default" and (bench, corner, "default") in by_run and by_run[(bench, corner, "default")][0] == 0:
            reference = figures(args.out / f"{bench}-{corner}-default.txt")
        cells = []
        for name in FIGURES.get(bench, []):
            if name not in printed:
                continue
            text = f"{name} {printed[name]:.4g}"
            if name in reference:
                text += f" ({printed[name] - reference[name]:+.4g})"
            cells.append(text)
        if reference and bench == "lane_mc":
            walk = [name for name in reference if re.fullmatch(r"seed_\d+_(run\d+_)?trim\d+(_low|_high)?", name)]
            moved = [name for name in walk if printed.get(name) != reference[name]]
            moved += [name for name in printed if name not in reference and re.fullmatch(r"seed_\d+_run\d+_trim\d+", name)]
            cells.append(f"trim walks and dithers equal to default: {'yes' if walk and not moved else 'no, ' + str(len(moved)) + ' differ'}")
        if reference and bench == "line":
            cells.append(f"largest span move {span_move(folder, args.runs / f'{bench}-{corner}-tolerances_default'):.3f} ps")
        print(f"| {bench} | {corner} | {setting} | {totals['runs']} ({totals['aborted']}) | {totals['accepted']:,} | {totals['rejected']:,} "
              f"| {totals['iterations']:,} | {totals['cpu']:.0f} | {'; '.join(cells)} |")
    print()
    print(f"Runs at {', '.join(sorted({revision for _, revision in by_run.values()}))}, "
          f"written by bench/tolerances.sh and bench/tolerances_table.py from the schematic.")


if __name__ == "__main__":
    main()
