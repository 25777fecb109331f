#!/bin/bash
# R5 check of the halved cube tail, twotone on the schematic at every corner
#
#   tests/faults/r5.sh [OUT]      OUT defaults to build/r5; JOBS (3) and CORNERS may be set
#
# Both copies are taken from the working tree, uncommitted changes included, so the
# figures belong to the tree as it stands. The mismatch samples are left out (--samples 0).
set -euo pipefail

ROOT=$(cd "$(dirname "$0")/../.." && pwd)
OUT=$(mkdir -p "${1:-$ROOT/build/r5}" && cd "${1:-$ROOT/build/r5}" && pwd)
JOBS=${JOBS:-3}
CORNERS=${CORNERS:-tt,ss_hot,ss_cold,ff_cold,ff_hot,sf_hot,fs_cold}
PATCH=$ROOT/tests/faults/halved_cube_tail.patch

# tree state
commit=$(git -C "$ROOT" rev-parse --short HEAD)
if [ -n "$(git -C "$ROOT" status --porcelain)" ]; then
    commit="$commit with uncommitted changes"
fi

# copies
for copy in clean faulted; do
    rm -rf "$OUT/$copy"
    rsync -a --exclude /.git --exclude /build "$ROOT/" "$OUT/$copy/"
done
patch -p1 -s -d "$OUT/faulted" < "$PATCH"

# One copy at a time, each corner's ngspice on one thread, so JOBS bounds the cores.
for copy in clean faulted; do
    (
        cd "$OUT/$copy"
        python3 -m selmora.build --out build/cells laser_driver > /dev/null
        signoff sim signoff/laser_driver.toml twotone --schematic --samples 0 --corner "$CORNERS" \
            -j "$JOBS" --out "$OUT/$copy.sim" > "$OUT/$copy.log" 2>&1 || true
    )
done

python3 - "$OUT" "$CORNERS" "$commit" "$ROOT/signoff/laser_driver.limits.toml" <<'EOF'
import csv
import sys
import tomllib
from pathlib import Path

out, corners, commit, limits = Path(sys.argv[1]), sys.argv[2].split(","), sys.argv[3], sys.argv[4]
MARGIN = 3.0

rows = tomllib.loads(Path(limits).read_text())["spec"]
least = next(row["min"] for row in rows if row["name"] == "im3_suppression")
bar = least - MARGIN


def figures(copy):
    path = out / f"{copy}.sim" / "spec" / "values.csv"
    if not path.is_file():
        return {}
    with path.open() as table:
        return {row["where"]: float(row["value"]) for row in csv.DictReader(table) if row["row"] == "im3_suppression"}


clean, faulted = figures("clean"), figures("faulted")
print(f"R5: halved_cube_tail, twotone.im3_supp_db on the schematic at {commit}")
print(f"the faulted figure must be at most {bar:g} dB ({MARGIN:g} dB below the row's {least:g} dB)\n")
print("| corner | clean (dB) | faulted (dB) | verdict |")
print("|---|---|---|---|")
missed = []
for corner in corners:
    before = f"{clean[corner]:.2f}" if corner in clean else "none"
    after = faulted.get(corner)
    if after is None:
        verdict = "missed, no figure"
    elif after <= bar:
        verdict = "met"
    else:
        verdict = "missed"
    if verdict != "met":
        missed.append(corner)
    print(f"| {corner} | {before} | {'none' if after is None else f'{after:.2f}'} | {verdict} |")
print(f"\nlogs: {out}/clean.log and {out}/faulted.log")
if missed:
    print(f"R5 misses at {', '.join(missed)}")
    sys.exit(1)
print("R5 holds at every corner")
EOF
