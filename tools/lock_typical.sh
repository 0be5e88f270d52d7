#!/usr/bin/env bash
# ==============================================================================
# lock_typical.sh      main job: the loop at tt, its plot and its rows
# ==============================================================================
# signoff sim exits non-zero when any row of the bench is missed or has no
# figure, so its status is kept and reported after the plot is drawn. The job
# fails only when the loop did not run or lock_typical was missed.

set -u
cd "$(dirname "$0")/.."

signoff_cmd=${SIGNOFF:-signoff}
python_cmd=${PYTHON:-python3}
corner=tt_27C_1v80
runs=build/signoff/kotep.sim.loop
table=$runs/spec/table.md
values=$runs/spec/values.csv

rm -rf "$runs"
"$signoff_cmd" sim signoff/kotep.toml loop --corner "$corner"
sim_status=$?

# Plot
if ! "$python_cmd" tools/plot_lock.py "$runs" doc/plots/lock_transient.png; then
    echo "lock-typical: the loop bench left no settling run, so there is no lock transient" >&2
    exit 1
fi

# Rows
if [ ! -s "$values" ]; then
    echo "lock-typical: signoff sim wrote no row values ($values)" >&2
    exit 1
fi
echo
echo "Rows of the loop bench at $corner (signoff sim exit status $sim_status):"
cat "$table"
echo
grep -q '^lock_typical,' "$values" || { echo "lock-typical: no lock_typical figure" >&2; exit 1; }
if grep -i 'lock_typical\|divided-clock edge wander' "$table" | grep -qi 'missed'; then
    echo "lock-typical: MISSED lock_typical"
    exit 1
fi
echo "lock-typical: lock_typical met; every other missed row is marked in the table above"
