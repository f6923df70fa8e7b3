#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# crossings.py         crossing runs into doc/crossings.rst
# ---------------------------------------------------------------------------
"""usage: bench/crossings.py RESULTS OUTPUT

Reads the runs that bench/crossings.sh left in RESULTS and writes OUTPUT.
Exits with status 1 when a run is missing, failed or printed no figure that
the table needs, and with status 2 when every run completed but a figure
missed its limit."""

import re
import sys
from pathlib import Path

# ---------------------------------------------------------------------------
# Crossings
# ---------------------------------------------------------------------------

CROSSINGS = [
    ("slow_cold",        "ss", "temp=0",                "ss devices at 0.665 V and 0 °C, passives 1.2"),
    ("fast_hot_low",     "ff", "temp=100 vdd=0.665",    "ff devices at 0.665 V and 100 °C, passives 0.8"),
    ("fast_hot_high",    "ff", "temp=100",              "ff devices at 0.735 V and 100 °C, passives 0.8"),
    ("ss_low_passives",  "ss", "rscale=0.8 cscale=0.8", "ss devices at 0.665 V and 100 °C, passives 0.8"),
    ("ff_high_passives", "ff", "rscale=1.2 cscale=1.2", "ff devices at 0.735 V and 0 °C, passives 1.2"),
]

# ---------------------------------------------------------------------------
# Limits
# ---------------------------------------------------------------------------

ARCH_LOOP    = "kinphase architecture, section 4 (Loop)"
ARCH_RANGE   = "kinphase architecture, section 4 (Delay range)"
ARCH_STATIC  = "kinphase architecture, section 4 (Static phase error and tap spacing)"
ARCH_SAMPLER = "kinphase architecture, section 4 (Sampler)"
ARCH_ROTATOR = "kinphase architecture, section 4 (Rotator and duty)"
ARCH_PHASES  = "kinphase architecture, section 2"


def at_most(limit):
    return ("max", limit)


def at_least(limit):
    return ("min", limit)


def above(limit):
    return ("above", limit)


def exactly(limit):
    return ("equal", limit)


def passes(check, value):
    kind, limit = check
    if kind == "max":
        return value <= limit
    if kind == "min":
        return value >= limit
    if kind == "above":
        return value > limit
    return value == limit


def limit_text(check):
    kind, limit = check
    symbol = {"max": "≤", "min": "≥", "above": ">", "equal": "="}[kind]
    return f"{symbol} {limit:g}"


# ---------------------------------------------------------------------------
# Figures of each bench
# ---------------------------------------------------------------------------
# Each row: label, unit, digits, value from the bench's figures, check or
# None, and the source of the limit.

def worst(figures, names, key=abs):
    return max((figures[name] for name in names), key=key)


def settings(pattern):
    return [pattern.format(setting) for setting in range(4)]


BLOCKS = [
    ("pump", "Charge pump and bias", "dll_bias, dll_cp", [
        ("Up and dn match over the control window, worst setting", "%", 2,
         lambda f: worst(f, settings("match_control_s{}_pct")), at_most(5), ARCH_RANGE),
        ("Current flatness over the control window, worst", "%", 2,
         lambda f: worst(f, settings("iup_flat_s{}_pct") + settings("idn_flat_s{}_pct")), at_most(10), ARCH_RANGE),
        ("Pulse offset at setting 0, worst level, magnitude", "ps", 2,
         lambda f: abs(f["offset_worst_s0_ps"]), at_most(1), ARCH_STATIC),
        ("Pulse offset at settings 1 to 3, worst, magnitude", "ps", 2,
         lambda f: abs(worst(f, ["offset_worst_s1_ps", "offset_worst_s2_ps", "offset_worst_s3_ps"])),
         at_most(1), ARCH_STATIC),
        ("Preset to 0.95 of vdd from 0 V", "ns", 2,
         lambda f: f["preset_t95_ns"], at_most(8),
         "the controller's preset of four logic cycles (PRESET_CYCLES) at 4.0 GHz"),
        ("Up current at mid-window, setting 3", "µA", 1, lambda f: f["iup_s3_ua"], None, ""),
    ]),
    ("pfd", "Phase detector with pump", "dll_pfd, dll_cp, dll_bias", [
        ("Zero-charge phase at setting 1, magnitude", "ps", 2,
         lambda f: abs(f["offset_ps"]), at_most(1), ARCH_STATIC),
        ("Gain from −2 to 2 ps over the gain from −10 to 10 ps", "", 3,
         lambda f: f["gain_near_zero_ratio"], None, ""),
        ("Reset pulse, up", "ps", 1, lambda f: f["reset_up_ps"], None, ""),
        ("Pulses before the arming edge", "", 0, lambda f: f["arm_pulses_before"], exactly(0), ARCH_PHASES),
        ("First pulse after arming is dn", "", 0, lambda f: f["arm_first_dn"], exactly(1), ARCH_PHASES),
    ]),
    ("window", "Window comparator", "dll_window", [
        ("Trip error, worst of the four thresholds, magnitude", "mV", 2,
         lambda f: abs(worst(f, ["low_trip_error_mv", "lock_low_trip_error_mv", "lock_high_trip_error_mv",
                                 "high_trip_error_mv"])), at_most(8), "the bench's ramp of 8 mV each side"),
        ("Decision time, worst", "ps", 1, lambda f: f["window_decision_ps"], None, ""),
        ("Kick on a floating vctrl node", "mV", 3, lambda f: f["window_kick_mv"], None, ""),
        ("Power at 400 MHz, one comparator set", "µW", 2, lambda f: f["window_power_uw"], None, ""),
    ]),
    ("sampler", "Tap sampler", "dll_sampler, dll_tapbuf", [
        ("Wrong readings, four cases at 3.2 and 4.0 GHz", "", 0,
         lambda f: f["sampler_misread"], exactly(0), ARCH_SAMPLER),
        ("Wrong readings of taps 2 and 6 at 4.0 GHz, spans T/2 and 3T/2", "", 0,
         lambda f: f["harmonic_misread"], exactly(0), ARCH_SAMPLER),
        ("Setup margin at 4.0 GHz", "ps", 0, lambda f: f["sampler_setup_margin_ps"], above(0), ARCH_SAMPLER),
        ("Hold margin at 4.0 GHz", "ps", 0, lambda f: f["sampler_hold_margin_ps"], above(0), ARCH_SAMPLER),
    ]),
    ("div8", "Divider", "clk_div8", [
        ("Count, reset and extra-edge errors", "", 0,
         lambda f: f["divider_count_errors"] + f["divider_reset_errors"] + f["divider_extra_edges"],
         exactly(0), "the bench's own check"),
        ("Clock to output at 4.0 GHz", "ps", 2, lambda f: f["divider_clk_q_ps"], at_most(62.5),
         "a quarter period at 4.0 GHz, kinphase design review findings, finding 13"),
        ("Power, one divider", "µW", 2, lambda f: f["divider_power_uw"], None, ""),
    ]),
    ("interp", "Shifter over codes 0 to 16", "lane_sel8, lane_interp, lane_codereg", [
        ("Integral nonlinearity", "ps", 2, lambda f: f["interp_inl_ps"], at_most(2), ARCH_ROTATOR),
        ("Smallest step", "ps", 2, lambda f: f["interp_step_min_ps"], above(0), "monotonic rotator"),
        ("Mean step", "ps", 3, lambda f: f["interp_step_mean_ps"], None, ""),
    ]),
    ("lane", "Lane", "lane_sel8, lane_interp, lane_codereg, lane_interleave, clk_div8", [
        ("Output order errors", "", 0, lambda f: f["order_errors"], exactly(0), ARCH_PHASES),
        ("Pair duty sum less 100 %, worst pair, magnitude", "%", 2,
         lambda f: abs(worst(f, ["pair02_sum_pct", "pair13_sum_pct"], key=lambda x: abs(x - 100)) - 100),
         at_most(0.64), "2Δ/T with Δ of 1 ps, " + ARCH_ROTATOR),
        ("Rise spacing error from a quarter period", "ps", 2, lambda f: f["spacing_error_ps"], None, ""),
        ("Duty cycle before trim, lowest", "%", 2, lambda f: f["duty_min_pct"], None, ""),
        ("Duty cycle before trim, highest", "%", 2, lambda f: f["duty_max_pct"], None, ""),
        ("Interpolator sweep, integral nonlinearity", "ps", 2, lambda f: f["sweep_inl_ps"], at_most(2), ARCH_ROTATOR),
        ("Interpolator sweep, smallest step", "ps", 2, lambda f: f["sweep_min_step_ps"], above(0), "monotonic rotator"),
        ("Lane power at 3.2 GHz", "mW", 3, lambda f: f["lane_power_mw"], None, ""),
    ]),
    ("line", "Delay line", "dll_inbuf, dll_stage, dll_replica, dll_tapbuf, dll_clkrx, dll_bias, dll_cp", [
        ("Lowest input locked, range_low", "GHz", 2, lambda f: f["f_min_ghz"], at_most(2.5), "the specification's"),
        ("Highest input locked, range_high", "GHz", 2, lambda f: f["f_max_ghz"], at_least(4.0), "the specification's"),
        ("Least band overlap, band_overlap", "%", 1, lambda f: f["overlap_pct"], at_least(10), "the specification's"),
        ("Bands with no pump setting holding beta in 0.05 to 0.5", "", 0,
         lambda f: f["beta_bands_without_setting"], exactly(0), ARCH_LOOP),
        ("Worst tap spacing error at lock, no mismatch", "ps", 2,
         lambda f: abs(f["lock_spacing_worst_ps"]), at_most(0.5), ARCH_STATIC),
        ("Detector error at lock", "ps", 2, lambda f: f["lock_detector_error_ps"], None, ""),
        ("Gap margin over the vctrl drift from 0 to 100 °C", "mV", 1,
         lambda f: f["gap_margin_mv"], at_least(0), ARCH_LOOP),
        ("Line power at 3.2 GHz", "mW", 3, lambda f: f["power_line_w"] * 1e3, None, ""),
    ]),
]

# design notes printed under a block that misses anywhere
NOTES = {
    "pump": ["Pump at the corner crossings", "Pump pulse offset over settings and levels"],
    "pfd":  ["Detector offset at slow and cold"],
    "line": ["Delay line at the corner crossings", "Delay line: wrap spacing and its spread"],
    "interp": ["Interpolator nonlinear at ff"],
    "lane": ["Interpolator nonlinear at ff"],
}

# ---------------------------------------------------------------------------
# Reading the runs
# ---------------------------------------------------------------------------

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")


def read_run(results, bench, name):
    tag = f"{bench}-{name}"
    run = {"tag": tag, "figures": {}, "problem": None, "cpu": None, "revision": "", "command": "", "source": ""}
    status_file = results / f"{tag}.status"
    if not status_file.is_file():
        run["problem"] = "not run"
        return run
    run["revision"] = (results / f"{tag}.revision").read_text().strip()
    run["command"] = (results / f"{tag}.run").read_text().strip()
    cpu = (results / f"{tag}.cpu").read_text().split()
    if cpu:
        try:
            run["cpu"] = float(cpu[-1])
        except ValueError:
            run["problem"] = f"unreadable CPU time '{cpu[-1]}'"
    status = status_file.read_text().strip()
    if status != "0":
        errors = [line for line in (results / f"{tag}.err").read_text().splitlines() if line.strip()]
        reason = errors[-1] if errors else "no message"
        run["problem"] = f"failed with status {status}: {reason}"
    for line in (results / f"{tag}.out").read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            run["figures"][match.group(1)] = float(match.group(2))
    sources = [line[len("source: "):] for line in (results / f"{tag}.out").read_text().splitlines()
               if line.startswith("source: ")]
    run["source"] = sources[-1] if sources else ""
    if run["problem"] is None and not run["source"].startswith("schematic"):
        run["problem"] = "printed no source line"
    return run


def judge(run, rows):
    values = []
    for label, unit, digits, value_of, check, source in rows:
        try:
            value = value_of(run["figures"])
        except KeyError as missing:
            values.append({"text": "no figure", "state": "failed", "missing": str(missing)})
            continue
        text = f"{value:.{digits}f}"
        state = "pass" if check is None or passes(check, value) else "miss"
        values.append({"text": text, "state": state, "value": value})
    if run["problem"] == "not run":
        verdict = "not run"
    elif run["problem"]:
        verdict = "failed"
    elif any(value["state"] == "failed" for value in values):
        verdict = "failed"
    elif any(value["state"] == "miss" for value in values):
        verdict = "miss"
    else:
        verdict = "pass"
    return values, verdict


# ---------------------------------------------------------------------------
# Writing the document
# ---------------------------------------------------------------------------

def spoken(cells):
    names = cells.split(", ")
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def table(lines, header, rows, widths):
    lines += [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(str(w) for w in widths)}", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}".rstrip())
        lines += [f"     - {cell}".rstrip() for cell in row[1:]]
    lines.append("")


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: bench/crossings.py RESULTS OUTPUT")
    results, output = Path(sys.argv[1]), Path(sys.argv[2])
    if not results.is_dir():
        sys.exit(f"crossings.py: no results folder {results}")

    runs = {(bench, name): read_run(results, bench, name) for bench, *_ in BLOCKS for name, *_ in CROSSINGS}
    judged = {key: judge(run, rows) for key, run in runs.items() for bench, _, _, rows in BLOCKS if bench == key[0]}
    names = [name for name, *_ in CROSSINGS]

    title = "kinphase block benches at the corner crossings"
    lines = ["=" * len(title), title, "=" * len(title), ""]
    lines += [
        "This file is generated by ``make crossings`` (bench/crossings.sh runs the",
        "benches and bench/crossings.py writes this file from their output in",
        "build/crossings). It is not edited by hand.",
        "",
    ]

    lines += ["1. Crossings", "============", ""]
    lines += [
        "Every block's shortest bench is run once, outside CI, at the crossings",
        "of the specification's ranges that the three sign-off corners leave out.",
        "Each run is ``bench/run.sh BENCH CORNER SETTINGS`` on the leaf netlists",
        "of spice/ (source: schematic, nominal wire loads). The settings replace",
        "the corner's own supply, temperature or passive scale, and the",
        "crossings are listed in the table below.",
        "",
    ]
    table(lines, ["Crossing", "Corner", "Settings", "Conditions"],
          [[name, corner, f"``{settings_text}``", about] for name, corner, settings_text, about in CROSSINGS],
          [20, 10, 25, 45])

    lines += ["2. Summary", "==========", ""]
    lines += [
        "A run passes when the bench completed and every figure held to a limit",
        "met it. A run that stopped, or printed no figure that the table needs,",
        "is listed as failed. The table below gives the result of every run.",
        "",
    ]
    summary = []
    for bench, title_text, cells, rows in BLOCKS:
        summary.append([title_text, f"``{bench}``"] + [judged[(bench, name)][1] for name in names])
    table(lines, ["Block", "Bench"] + names, summary, [22, 10] + [14] * len(names))

    lines += ["3. Figures by block", "===================", ""]
    for index, (bench, title_text, cells, rows) in enumerate(BLOCKS, start=1):
        heading = f"3.{index} {title_text}"
        lines += [heading, "-" * len(heading), ""]
        lines += [
            f"The {bench} bench simulates {spoken(cells)}. Its figures at each crossing",
            "are given below, and a value that misses its limit is marked.",
            "",
        ]
        body = []
        for position, (label, unit, digits, value_of, check, source) in enumerate(rows):
            cells_out = [label, unit, limit_text(check) if check else "", source]
            for name in names:
                value = judged[(bench, name)][0][position]
                text = value["text"]
                if value["state"] == "miss":
                    text += " (miss)"
                cells_out.append(text)
            body.append(cells_out)
        verdicts = ["", "", "", "Result"] + [judged[(bench, name)][1] for name in names]
        table(lines, ["Figure", "Unit", "Limit", "Source of the limit"] + names, body + [verdicts],
              [26, 6, 8, 20] + [10] * len(names))
        if any(judged[(bench, name)][1] == "miss" for name in names) and bench in NOTES:
            titles = [f'"{title_of_note}"' for title_of_note in NOTES[bench]]
            which = "design note " if len(titles) == 1 else "design notes "
            lines += [f"Misses of this block are treated in the {which}{' and '.join(titles)}.", ""]
        problems = [f"{name}: {runs[(bench, name)]['problem']}" for name in names if runs[(bench, name)]["problem"]]
        for name in names:
            if runs[(bench, name)]["problem"]:
                continue
            for value in judged[(bench, name)][0]:
                if value["state"] == "failed":
                    problems.append(f"{name}: figure {value['missing']} missing")
        if problems:
            lines += ["Runs that did not complete:", ""]
            lines += [f"- {problem}" for problem in sorted(set(problems))]
            lines.append("")

    lines += ["4. Runs", "=======", ""]
    lines += [
        "The table below gives every run with its command, the source that the",
        "bench printed, the last revision of spice/ and bench/ that it ran, and",
        "its CPU seconds (ngspice, kpmeas and the bench's own scripts).",
        "",
    ]
    body = []
    total = 0.0
    for bench, *_ in BLOCKS:
        for name in names:
            run = runs[(bench, name)]
            cpu = "" if run["cpu"] is None else f"{run['cpu']:.0f}"
            total += run["cpu"] or 0.0
            command = f"``bench/run.sh {run['command']}``" if run["command"] else ""
            body.append([bench, name, command, run["source"], run["revision"], cpu])
    table(lines, ["Bench", "Crossing", "Command", "Source", "Revision", "CPU, s"], body, [9, 16, 36, 17, 14, 8])
    lines += [f"The runs took {total:.0f} CPU seconds in all.", ""]

    output.write_text("\n".join(lines))

    verdicts = [verdict for _, verdict in judged.values()]
    print(f"crossings: {verdicts.count('pass')} passed, {verdicts.count('miss')} missed, "
          f"{verdicts.count('failed')} failed, {verdicts.count('not run')} not run, written to {output}")
    if "failed" in verdicts or "not run" in verdicts:
        sys.exit(1)
    if "miss" in verdicts:
        sys.exit(2)


if __name__ == "__main__":
    main()
