#!/usr/bin/env bash
# Runs one bench of signoff/mixer.toml on the reference schematics of a copy of the project with
# one fault's patch applied (architecture section 7: a fault is tried on the schematic before
# its [[fault]] entry lands).
#   tests/faults/schematic_run.sh FAULT BENCH [signoff sim options, e.g. --samples 40]
# The copy holds the work tree's tracked and untracked, not ignored, files; .venv is linked.
# Prints signoff sim's output. Exits 2 when the patch is missing, non-zero when it does not apply,
# else with signoff sim's status, which is 1 also when a row is missed (as a caught fault's is).
set -euo pipefail
[ $# -ge 2 ] || { echo "usage: $0 FAULT BENCH [signoff sim options]" >&2; exit 2; }
fault=$1; bench=$2; shift 2
root=$(cd "$(dirname "$0")/../.." && pwd)
patchfile="$root/tests/faults/$fault.patch"
[ -f "$patchfile" ] || { echo "no patch $patchfile" >&2; exit 2; }
copy=$(mktemp -d)
trap 'rm -rf "$copy"' EXIT
(cd "$root" && git ls-files -z --cached --others --exclude-standard | xargs -0 cp --parents -t "$copy")
ln -s "$root/.venv" "$copy/.venv"
patch -d "$copy" -p1 --forward --quiet < "$patchfile"
cd "$copy"
signoff sim signoff/mixer.toml "$bench" --schematic "$@"
