#!/usr/bin/env python3
"""Draws the datasheet's curves (doc/vout_curve.png, doc/inl_curve.png, doc/line_1610n.png).

    python3 doc/plots.py RUNS

RUNS is a folder of `signoff sim --out` runs as `make datasheet-plots` leaves them:
RUNS/model-CORNER/spec/model/CORNER/ (the model bench: sweep.txt, the model's records, and
command.log, with the transistor runs' figures) for tt, ss_cold and ff_hot, and
RUNS/line/spec/line/tt/line_1610n.txt (the line bench's 1.61 uA line); or the folder of a whole
`signoff run` (build/signoff/munrangectia), whose spec/model/CORNER and spec/line/tt hold the same. The reconstruction of each
record is recon/recon.tcl's, called through tclsh with the nominal parameter set. Fails when a file
or a figure is missing.
"""
import pathlib
import re
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNERS = [("tt", "tab:blue"), ("ss_cold", "tab:green"), ("ff_hot", "tab:red")]
FS_EXT = 0.04e-12 * (1 + 3 + 9 + 27 + 81) / 2e-6
TAGS = ["i50n", "i530n", "under_t4", "over_t4", "top", "lin60n"]

RECON = r"""
lappend auto_path [file join [lindex $argv 0] recon]
package require recon 1.0
set p [recon::nominal]
set f [open [lindex $argv 1]]
foreach line [split [read $f] "\n"] {
    if {[string trim $line] eq ""} continue
    lassign $line i v code rng
    set r [recon::current $p $v $code $rng]
    puts "$i $rng [dict get $r current] [dict get $r saturated]"
}
"""


def need(path):
    if not path.is_file():
        sys.exit(f"plots: no {path}")
    return path


def records(folder):
    rows = []
    for line in need(folder / "sweep.txt").read_text().splitlines():
        if line.strip():
            i, v, code, rng = line.split()
            rows.append((float(i), float(v), code, int(rng)))
    return rows


def transistor_points(folder):
    text = need(folder / "command.log").read_text()
    figures = dict(re.findall(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$", text, re.M))
    points = []
    for tag in TAGS:
        try:
            points.append((float(figures[f"iph_{tag}_a"]), float(figures[f"vout_{tag}_v"]),
                           tag != "lin60n"))
        except KeyError:
            sys.exit(f"plots: {folder}/command.log has no transistor figures for {tag}")
    return points, figures


def reconstructed(folder):
    out = subprocess.run(["tclsh", "/dev/stdin", str(ROOT), str(folder / "sweep.txt")],
                         input=RECON, capture_output=True, text=True)
    if out.returncode != 0:
        sys.exit(f"plots: the reconstruction failed: {out.stderr.strip()}")
    rows = []
    for line in out.stdout.splitlines():
        i, rng, irec, sat = line.split()
        rows.append((float(i), int(rng), float(irec), int(sat)))
    return rows


def inl_curve(rows, isat):
    """End-point fit over 0 to 0.95 I_sat, as the model bench takes it: deviation in % of FS."""
    span = sorted((i, r) for i, rng, r, sat in rows if rng == 1 and not sat and i <= 0.95 * isat * (1 + 1e-9))
    (i0, r0), (i1, r1) = span[0], span[-1]
    slope = (r1 - r0) / (i1 - i0)
    return [(i, 100 * (r - (r0 + slope * (i - i0))) / FS_EXT) for i, r in span]


def main():
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    runs = pathlib.Path(sys.argv[1])
    whole = (runs / "spec" / "model").is_dir()
    doc = ROOT / "doc"

    fig, ax = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    fig2, ax2 = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for corner, colour in CORNERS:
        folder = (runs / "spec" / "model" / corner if whole
                  else runs / f"model-{corner}" / "spec" / "model" / corner)
        model = records(folder)
        for rng, style in ((1, "-"), (0, "--")):
            pts = [(i, v) for i, v, code, r in model if r == rng]
            pts.sort()
            ax.plot([p[0] for p in pts], [p[1] for p in pts], style, color=colour, lw=1,
                    label=f"model {corner}, {'extended' if rng else 'linear'}")
        points, figures = transistor_points(folder)
        ax.plot([p[0] for p in points], [p[1] for p in points], "o", color=colour, ms=4, mfc="none",
                label=f"transistors {corner}")
        curve = inl_curve(reconstructed(folder), float(figures["isat_ua"]) * 1e-6)
        ax2.plot([c[0] for c in curve], [c[1] for c in curve], color=colour, lw=1,
                 label=f"{corner}: worst {float(figures['inl_pct']):.2f} %")
    ax.set_xscale("log")
    ax.set_xlabel("photocurrent (A)")
    ax.set_ylabel("V_out at the read (V)")
    ax.set_title("output against photocurrent, both ranges")
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=6, ncol=2)
    fig.tight_layout()
    fig.savefig(doc / "vout_curve.png")

    ax2.set_xscale("log")
    ax2.set_xlabel("photocurrent (A)")
    ax2.set_ylabel("INL (% of extended full scale)")
    ax2.set_title("reconstructed INL, extended range, model, nominal polyline")
    ax2.grid(True, which="both", lw=0.3)
    ax2.legend(fontsize=7)
    fig2.tight_layout()
    fig2.savefig(doc / "inl_curve.png")

    data = need((runs if whole else runs / "line") / "spec" / "line" / "tt" / "line_1610n.txt")
    # the bench runs a line's phases 0.6 us early; the plot shows them at the line's own times
    t, vo, code = [], [], []
    for line in data.read_text().splitlines():
        col = [float(x) for x in line.split()]
        half = 0.9
        t.append(col[0] * 1e6 + 0.6)
        vo.append(col[1])
        code.append(int(col[3] > half) + 2 * int(col[5] > half) + 4 * int(col[7] > half))
    segment = {0: 0, 1: 1, 3: 2, 2: 3, 6: 4}
    fig3, ax3 = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    ax3.plot(t, vo, color="tab:blue", lw=1, label="V_out")
    ax3.set_xlabel("time (us)")
    ax3.set_ylabel("V_out (V)")
    ax4 = ax3.twinx()
    ax4.step(t, [segment.get(c, -1) for c in code], where="post", color="tab:orange", lw=1,
             label="segment from seg[2:0]")
    ax4.set_ylabel("segment")
    ax4.set_ylim(-0.5, 4.5)
    for x, what in ((0.9, "rst1 falls"), (2.74, "hold"), (2.9, "read")):
        ax3.axvline(x, color="grey", lw=0.5, ls=":")
        ax3.text(x, 0.42, what, fontsize=6, rotation=90, va="bottom")
    ax3.set_title("one line at 1.61 uA, extended range, tt (transistors, core extracted)")
    fig3.legend(fontsize=7, loc="upper left", bbox_to_anchor=(0.1, 0.85))
    fig3.tight_layout()
    fig3.savefig(doc / "line_1610n.png")


if __name__ == "__main__":
    main()
