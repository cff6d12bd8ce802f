#!/usr/bin/env bash
# ======================================================================================================================
# review_f2.sh: maximum gains with the range switches halved (finding F2)
# ======================================================================================================================
# The switches sit in series with the tail sinks: halving them in a copy must move neither gain by 0.05 dB.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)

# ---- a copy with the four switches at half width ---------------------------------------------------------------------
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
tar -C "$root" --exclude=./build --exclude=./.git -cf - . | tar -C "$work" -xf -
sed -i -E '/^XM[HL][12] /s/w=10u l=0.45u ng=2 as=[^ ]+ ad=[^ ]+ ps=[^ ]+ pd=[^ ]+/w=5u l=0.45u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u/' "$work/spice/elmva_range.sp"
[ "$(grep -c 'w=5u l=0.45u' "$work/spice/elmva_range.sp")" = 4 ] || { echo "review_f2: the four switches were not found"; exit 1; }

# ---- the ac bench at tt on both, compared ----------------------------------------------------------------------------
# signoff sim prints a bench's figures on one line: "ac tt: name=value, name=value, ..."
figure() { grep -oE "(^|[ ,])$2=[^,]+" "$1" | tail -1 | sed -E 's/.*=//'; }
(cd "$root" && signoff sim signoff/elmva.toml ac --corner tt) > "$work/design.txt"
(cd "$work" && signoff sim signoff/elmva.toml ac --corner tt) > "$work/halved.txt"
for name in gain_max_hi_db gain_max_lo_db; do
  a=$(figure "$work/design.txt" $name); b=$(figure "$work/halved.txt" $name)
  [ -n "$a" ] && [ -n "$b" ] || { echo "review_f2: $name missing from a run"; exit 1; }
  python3 -c "import sys; a, b = float('$a'), float('$b'); print(f'$name: design {a:.4f} dB, switches halved {b:.4f} dB, moved {b - a:+.4f} dB'); sys.exit(abs(b - a) >= 0.05)"
done
