#!/bin/sh
# A bench of signoff/idac_unit.toml (settle by default) with the switch n-well junctions added by hand
# to the extracted cell, at every corner. Magic's extraction gives the n-wells no junction
# capacitance. Each switch's well sits on its own switch-to-cascode node, so we add the kit's
# ddnwpsub junction model (the nearest kit model of an n-well to the substrate) at the well's drawn
# size to each of upp, upn and upz.
set -eu
bench=${1:-settle}
out=build/studies/with_wells_$bench
well="w=${WELL_WIDTH:-1.43u} l=${WELL_LENGTH:-3.24u}"
status=0
rm -rf "$out"
# signoff sim exits 1 when a row is missed; the runs are still there, and each is rerun below.
signoff sim signoff/idac_unit.toml "$bench" --out "$out" > /dev/null || true
ls "$out"/spec/"$bench"/tt/run.sp > /dev/null
for folder in "$out"/spec/"$bench"/*/; do
    corner=$(basename "$folder")
    sed -i "s|^\.ends idac_unit|xwellp upp VSS ddnwpsub $well\nxwelln upn VSS ddnwpsub $well\nxwellz upz VSS ddnwpsub $well\n.ends idac_unit|" "$folder/cells.spice"
    grep -c "^xwell" "$folder/cells.spice" | grep -qx 3
    if ! (cd "$folder" && SPICE_USERINIT_DIR="$(cd ../../../spice && pwd)" PDK=ihp-sg13g2 ngspice -b run.sp > run_well.log 2>&1) \
        || grep -q -i -E "^error|aborted" "$folder/run_well.log"; then
        echo "$corner: ngspice failed, see $folder/run_well.log"
        status=1
        continue
    fi
    # A failed measure or a run without figures fails the study; a pipe alone would hide both.
    if [ "$bench" = settle ]; then
        if ! figures=$(SIGNOFF_DIR="$folder" PYTHONPATH=. .venv/bin/python -m mamtri.measure.settling); then
            echo "$corner: mamtri.measure.settling failed"
            status=1
            continue
        fi
        figures=$(printf '%s\n' "$figures" | grep -E "^(t_settle_ns|q_asym_pct) = " || true)
    else
        figures=$(grep -E "^[a-z_]+ = " "$folder/run_well.log" || true)
    fi
    if [ -z "$figures" ] || printf '%s\n' "$figures" | grep -q -i -E "= *[-+]?(nan|inf)"; then
        echo "$corner: no finite figures, see $folder/run_well.log"
        status=1
        continue
    fi
    echo "$corner: $(printf '%s\n' "$figures" | tr '\n' ' ')"
done
exit $status
