#!/bin/sh
# ============================================================================
# run_review.sh    both bias probes at every process corner
# ============================================================================
set -eu

here=$(cd "$(dirname "$0")" && pwd)
run=${1:?usage: run_review.sh RUN_FOLDER}
mkdir -p "$run"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$run/"
export PDK=ihp-sg13g2

# ----------------------------------------------------------------------------
# Process corners
# ----------------------------------------------------------------------------
# name:mos:hbt:res. The last two cross the passives against the transistors.
corners="tt:tt:typ:typ ss:ss:wcs:wcs ff:ff:bcs:bcs ss_bcs:ss:bcs:bcs ff_wcs:ff:wcs:wcs
hbt_wcs_res_bcs:tt:wcs:bcs hbt_bcs_res_wcs:tt:bcs:wcs"

# ----------------------------------------------------------------------------
# One ngspice run per deck and corner
# ----------------------------------------------------------------------------
# ngspice notes go to stderr and can split a row in a shared log, so the two
# streams are kept in separate files.
for deck in bias_follower bias_diode; do
    echo "$deck"
    for corner in $corners; do
        set -- $(echo "$corner" | tr ':' ' ')
        name=${deck}_$1
        sed -e "/^\.lib/s/mos_tt/mos_$2/" -e "/^\.lib/s/hbt_typ/hbt_$3/" \
            -e "/^\.lib/s/res_typ/res_$4/" "$here/$deck.sp" > "$run/$name.sp"
        (cd "$run" && ngspice -b "$name.sp" > "$name.log" 2> "$name.err") || true
        rows=$(awk '$1 == "row" && NF == 7' "$run/$name.log" | wc -l)
        if [ "$rows" -ne 9 ]; then
            echo "$name: $rows of 9 operating points, see $run/$name.log" >&2
            exit 1
        fi
        awk -v corner="$1" '$1 == "columns" && corner == "tt" {
            printf "%-16s", "corner"
            for (i = 2; i <= NF; i++) printf " %12s", $i
            printf "\n" }
        $1 == "row" {
            printf "%-16s %12.2f %12d", corner, $2, $3
            for (i = 4; i <= NF; i++) printf " %12.4f", $i
            printf "\n" }' "$run/$name.log"
    done
done
