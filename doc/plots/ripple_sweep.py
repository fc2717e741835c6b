"""Threshold shift against ripple lead, from the ripple sweep's printed lines."""
import glob
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

LINE = re.compile(r"^supply (\S+) ripple_lead=(\S+): .*threshold_shift_mv=(\S+)$")
LIMIT_MV = 2.0  # supply_ripple row of the specification

points = {}
for path in sorted(glob.glob("build/sweep/ripple_*.txt") + glob.glob("build/sweep/fine_*.txt")):
    for line in open(path):
        m = LINE.match(line.strip())
        if m:
            corner, lead, shift = m.group(1), float(m.group(2)), float(m.group(3))
            points.setdefault(corner, {})[lead] = shift
if not points:
    sys.exit("no sweep lines found in build/sweep/: run make ripple-sweep first")

fig, ax = plt.subplots(figsize=(5.5, 3.2), dpi=100)
for corner in ("tt", "ss_cold", "ff_hot"):
    if corner not in points:
        sys.exit(f"no sweep lines for corner {corner}")
    leads = sorted(points[corner])
    ax.plot([x * 1e9 for x in leads], [points[corner][x] for x in leads], marker="o", ms=3, label=corner)
ax.axhline(LIMIT_MV, color="k", ls="--", lw=0.8, label="limit")
ax.set_xlabel("ripple edge ahead of the sampling edge (ns)")
ax.set_ylabel("threshold shift, worst phase (mV)")
ax.set_ylim(bottom=0)
ax.grid(alpha=0.3)
ax.legend(fontsize=8)
fig.tight_layout()
fig.savefig("doc/plots/ripple_sweep.png")
print("wrote doc/plots/ripple_sweep.png")
