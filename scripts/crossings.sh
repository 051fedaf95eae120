#!/bin/sh
# tavsense crossings
# Runs each block's shortest bench at the crossing corners of crossings/crossings.toml,
# one bench a worker, and keeps each run's output in build/crossings/.

set -u
cd "$(dirname "$0")/.."

CORNERS="ss_cold_high ff_hot_low ss_hot ff_cold ss_passives_bcs ff_passives_wcs"
BENCHES="${BENCHES:-race lshift backfeed startup}"
OUT=build/crossings
mkdir -p "$OUT"

# run one bench through every crossing
run_bench() {
    for corner in $CORNERS; do
        echo "crossings: $1 at $corner"
        signoff sim crossings/crossings.toml "$1" --corner "$corner" > "$OUT/$1.$corner.log" 2>&1
        echo "$?" > "$OUT/$1.$corner.status"
    done
}

for bench in $BENCHES; do
    run_bench "$bench" &
done
wait

# collect the figures and the row verdicts
failed=0
for bench in $BENCHES; do
    for corner in $CORNERS; do
        log="$OUT/$bench.$corner.log"
        status=$(cat "$OUT/$bench.$corner.status" 2>/dev/null || echo missing)
        figures=$(grep -E "^$bench $corner: " "$log" | sed "s/^$bench $corner: //")
        echo "$bench $corner (exit $status): ${figures:-no figures}"
        grep -E '^row ' "$log" | sed 's/^/    /'
        if [ "$status" != 0 ] || [ -z "$figures" ]; then
            failed=1
        fi
    done
done > "$OUT/summary.txt"
cat "$OUT/summary.txt"
exit $failed
