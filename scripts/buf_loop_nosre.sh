#!/bin/bash
# ---------------------------------------------------------------------------
# buf_loop_nosre.sh
# Buffer loop gain with the SRE injection removed
# ---------------------------------------------------------------------------

set -euo pipefail

ROOT=$(cd "$(dirname "$0")/.." && pwd)
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
MODELS=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
OSDI=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi
NETLIST=$ROOT/build/xschem/ramp_buffer.spice
DECK=$ROOT/benches/buf_loop.sp
WORK=$ROOT/build/work/nosre
RESULT=$ROOT/doc/runs/buf_loop_nosre.txt
INJECTION="XMINJ1 XMINJ2 XMINJ3 XMINJ4"
LOADS="1p 12p"

test -s "$NETLIST" || { echo "missing $NETLIST: make build/xschem/ramp_buffer.spice" >&2; exit 1; }

# ---------------------------------------------------------------------------
# Netlists with and without the injection devices
# ---------------------------------------------------------------------------
rm -rf "$WORK"
mkdir -p "$WORK"
cp "$NETLIST" "$WORK/with_sre.spice"
cp "$NETLIST" "$WORK/without_sre.spice"
for name in $INJECTION; do
    count=$(grep -c "^$name " "$WORK/without_sre.spice" || true)
    if [ "$count" != 1 ]; then
        echo "instance $name found $count times in $NETLIST" >&2
        exit 1
    fi
    sed -i "/^$name /d" "$WORK/without_sre.spice"
done

# ---------------------------------------------------------------------------
# Runs at tt
# ---------------------------------------------------------------------------
# The kit models need its OSDI libraries, which a plain ngspice run loads
# from a .spiceinit in its own folder.
run() {
    local variant=$1 load=$2
    local folder=$WORK/${variant}_$load
    mkdir -p "$folder"
    printf "osdi '%s'\n" "$OSDI/psp103.osdi" "$OSDI/psp103_nqs.osdi" \
        "$OSDI/r3_cmc.osdi" "$OSDI/mosvar.osdi" > "$folder/.spiceinit"
    {
        head -n 1 "$DECK"
        echo ".lib $MODELS/cornerMOShv.lib mos_tt"
        echo ".lib $MODELS/cornerRES.lib res_typ"
        echo ".lib $MODELS/cornerCAP.lib cap_typ"
        echo ".temp 27"
        echo ".param vdd=3.3 vddl=1.2 cload=$load"
        echo ".include $WORK/$variant.spice"
        tail -n +2 "$DECK"
    } > "$folder/run.sp"
    (cd "$folder" && ngspice -b run.sp > run.log 2>&1) || { echo "ngspice failed in $folder" >&2; exit 1; }
    (cd "$ROOT" && SIGNOFF_DIR=$folder python3 -m kloramp.post.buf_loop) > "$folder/figures.txt"
}

for variant in with_sre without_sre; do
    for load in $LOADS; do
        run "$variant" "$load"
    done
done

# ---------------------------------------------------------------------------
# Result table
# ---------------------------------------------------------------------------
mkdir -p "$(dirname "$RESULT")"
{
    echo "buf_loop at tt, schematic netlist, plain ngspice run"
    echo "without_sre removes $INJECTION"
    echo
    printf "%-12s %-6s %-8s %-8s %-11s %-6s\n" variant cload pm_deg ugf_mhz dc_gain_db iq_ua
    for variant in with_sre without_sre; do
        for load in $LOADS; do
            figures=$WORK/${variant}_$load/figures.txt
            value() { awk -v key="$1" '$1 == key { print $3 }' "$figures"; }
            printf "%-12s %-6s %-8s %-8s %-11s %-6s\n" "$variant" "$load" \
                "$(value pm_deg)" "$(value ugf_mhz)" "$(value dc_gain_db)" "$(value iq_ua)"
        done
    done
} > "$RESULT"
cat "$RESULT"
