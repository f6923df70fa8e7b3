#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# tuning.py            line span against vctrl, every band and corner
# ---------------------------------------------------------------------------
# usage: tuning.py RUN_FOLDER LABEL OUT.png
#
# RUN_FOLDER holds a sign-off run's line bench folders (RUN_FOLDER/tt, ss,
# ff, and ff_temp_100 from the rows held at 100 C), each with the span
# tables band0.tsv to band3.tsv. The plot is drawn by ImageMagick's draw
# primitives, since the machine has no plotting package, and
# doc/plots/tuning.png is its output.
import os
import subprocess
import sys

from draw import line, text

CORNERS = [("tt", "tt"), ("ss", "ss"), ("ff", "ff"), ("ff_temp_100", "ff, 100 °C")]
COLOURS = ["#1f77b4", "#d62728", "#2ca02c", "#9467bd"]
WIDTH, HEIGHT = 330, 300
LEFT, RIGHT, TOP, BOTTOM = 52, 12, 30, 44
SPAN_PS = (80.0, 400.0)
VCTRL = (0.0, 0.8)


def fail(message):
    print(f"tuning.py: {message}", file=sys.stderr)
    sys.exit(1)


def table(path):
    rows = []
    with open(path) as source:
        header = source.readline().split()
        if header != ["band", "vctrl_v", "span_s"]:
            fail(f"{path}: header {header} is not band vctrl_v span_s")
        for number, line in enumerate(source, 2):
            fields = line.split()
            if len(fields) != 3:
                fail(f"{path}:{number}: not three columns")
            rows.append((float(fields[1]), float(fields[2]) * 1e12))
    if len(rows) < 2:
        fail(f"{path}: fewer than two rows")
    return rows


def panel(out, title, bands, x0):
    def x(v): return x0 + LEFT + (v - VCTRL[0]) / (VCTRL[1] - VCTRL[0]) * (WIDTH - LEFT - RIGHT)
    def y(s): return TOP + (SPAN_PS[1] - s) / (SPAN_PS[1] - SPAN_PS[0]) * (HEIGHT - TOP - BOTTOM)
    text(out, (x0 + WIDTH / 2, 18), title, 13, "middle")

    # axes and grid
    for v in (0.0, 0.2, 0.4, 0.6, 0.8):
        line(out, "#dddddd", 1, (x(v), y(SPAN_PS[0])), (x(v), y(SPAN_PS[1])))
        text(out, (x(v), HEIGHT - 26), f"{v:.1f}", 10, "middle")
    for s in (100, 150, 200, 250, 300, 350, 400):
        line(out, "#dddddd", 1, (x(VCTRL[0]), y(s)), (x(VCTRL[1]), y(s)))
        if x0 == 0:
            text(out, (x(VCTRL[0]) - 4, y(s) + 4), f"{s}", 10, "end")
    line(out, "black", 1, (x(VCTRL[0]), y(SPAN_PS[0])), (x(VCTRL[1]), y(SPAN_PS[0])))
    line(out, "black", 1, (x(VCTRL[0]), y(SPAN_PS[0])), (x(VCTRL[0]), y(SPAN_PS[1])))
    text(out, (x0 + WIDTH / 2, HEIGHT - 8), "vctrl, V", 11, "middle")

    # T/2 at 4.0 and 2.5 GHz
    for s in (125, 200):
        line(out, "black", 1, (x(VCTRL[0]), y(s)), (x(VCTRL[1]), y(s)), dashed=True)

    # one curve a band
    for band, rows in enumerate(bands):
        inside = [SPAN_PS[0] <= s <= SPAN_PS[1] and VCTRL[0] <= v <= VCTRL[1] for v, s in rows]
        for (va, sa), (vb, sb), keep_a, keep_b in zip(rows, rows[1:], inside, inside[1:]):
            if keep_a and keep_b:
                line(out, COLOURS[band], 2, (x(va), y(sa)), (x(vb), y(sb)))


def main():
    if len(sys.argv) != 4:
        fail("usage: tuning.py RUN_FOLDER LABEL OUT.png")
    folder, label, target = sys.argv[1:]
    total = WIDTH * len(CORNERS)
    out = ["font 'DejaVu-Sans'", "fill none"]
    for index, (corner, title) in enumerate(CORNERS):
        bands = [table(os.path.join(folder, corner, f"band{band}.tsv")) for band in range(4)]
        panel(out, title, bands, index * WIDTH)
    text(out, (4, TOP - 8), "span, ps", 11)
    for band in range(4):
        xk = total - 330 + band * 80
        line(out, COLOURS[band], 2, (xk, HEIGHT + 12), (xk + 20, HEIGHT + 12))
        text(out, (xk + 24, HEIGHT + 16), f"band {band}")
    text(out, (10, HEIGHT + 16), f"{label}; dashed: T/2 at 4.0 and 2.5 GHz", 10)
    subprocess.run(["magick", "-size", f"{total}x{HEIGHT + 26}", "xc:white", "-draw", "\n".join(out),
                    "PNG24:" + target], check=True)


if __name__ == "__main__":
    main()
