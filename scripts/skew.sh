#!/bin/sh
# tavsense lv-hv skew
# The sign-off and crossing corners move the thin-oxide and thick-oxide devices together. This
# script reruns the typical race deck with cornerMOSlv.lib and cornerMOShv.lib at opposite
# corners, at both supplies and both temperatures, and keeps each run in build/skew/.

set -u
cd "$(dirname "$0")/.."

OUT=build/skew
JOBS="${JOBS:-2}"
MODELS="$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"
mkdir -p "$OUT"

# make the typical race deck
echo "skew: typical race deck"
signoff sim signoff/tavsense.toml race --corner tt > "$OUT/base.log" 2>&1
BASE=build/signoff/tavsense.sim.race/spec/race/tt
INIT=build/signoff/tavsense.sim.race/spice/.spiceinit
for file in "$BASE/run.sp" "$BASE/cells.spice" "$INIT"; do
    if [ ! -f "$file" ]; then
        echo "skew: $file is missing"
        exit 1
    fi
done

# run one skewed copy: lv corner, hv corner, temperature, VDD12
run_case() {
    dir="$OUT/lv_$1.hv_$2.t$3.v$4"
    rm -rf "$dir"
    mkdir -p "$dir"
    cp "$BASE/cells.spice" "$INIT" "$dir/"
    sed -e "1s/.*/* run with lv $1, hv $2, $4 V, $3 C/" \
        -e "s|^\.lib .*/cornerMOSlv\.lib .*|.lib $MODELS/cornerMOSlv.lib mos_$1|" \
        -e "s|^\.lib .*/cornerMOShv\.lib .*|.lib $MODELS/cornerMOShv.lib mos_$2|" \
        -e "s/^\.temp .*/.temp $3/" \
        -e "s/^\.param vdd=.*/.param vdd=$4/" \
        "$BASE/run.sp" > "$dir/run.sp"
    echo "skew: lv $1, hv $2, $3 C, $4 V"
    (cd "$dir" && ngspice -b run.sp > run.log 2>&1)
    echo "$?" > "$dir/status"
    python3 scripts/tavcodes.py race "$dir/race.dat" > "$dir/post.log" 2>&1
    echo "$?" >> "$dir/status"
}

CASES="ff:ss:-40:1.32 ff:ss:-40:1.08 ff:ss:85:1.32 ff:ss:85:1.08
ss:ff:85:1.08 ss:ff:85:1.32 ss:ff:-40:1.08 ss:ff:-40:1.32"

# run the cases, JOBS at a time
count=0
for case in $CASES; do
    run_case $(echo "$case" | tr ':' ' ') &
    count=$((count + 1))
    if [ $((count % JOBS)) -eq 0 ]; then
        wait
    fi
done
wait

# collect the figures
failed=0
for case in $CASES; do
    set -- $(echo "$case" | tr ':' ' ')
    dir="$OUT/lv_$1.hv_$2.t$3.v$4"
    status=$(tr '\n' ' ' < "$dir/status" 2>/dev/null || echo missing)
    figures=$(grep -E '^[a-z_0-9]+ = ' "$dir/post.log" 2>/dev/null | tr '\n' ' ')
    echo "race lv $1 hv $2 $3 C $4 V (exit $status): ${figures:-no figures}"
    if [ "$status" != "0 0 " ] || [ -z "$figures" ]; then
        failed=1
    fi
done > "$OUT/summary.txt"
cat "$OUT/summary.txt"
exit $failed
