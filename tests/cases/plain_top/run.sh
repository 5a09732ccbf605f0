#!/usr/bin/env bash
# runs the plain deck at tt without and with an initial level on the comparator's input gates,
# each in its own folder under build/plain_top
set -euo pipefail
root=$(cd "$(dirname "$0")/../../.." && pwd)
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
cells="bramp bramp_bias bramp_vtoi bramp_shift bramp_trim bramp_array bramp_driver bramp_load bramp_comp"

for variant in floating initial; do
    folder=$root/build/plain_top/$variant
    mkdir -p "$folder"
    cp "$root/tests/cases/plain_top/bramp_top.sp" "$folder/"
    {
        echo "* tt, 3.3 V, 27 C"
        echo ".lib $models/cornerMOSlv.lib mos_tt"
        echo ".lib $models/cornerMOShv.lib mos_tt"
        echo ".lib $models/cornerRES.lib res_typ"
        echo ".lib $models/cornerCAP.lib cap_typ"
        echo ".lib $models/cornerHBT.lib hbt_typ"
        echo ".lib $models/cornerDIO.lib dio_tt"
        echo ".include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
        echo ".option method=gear reltol=1e-4"
        echo ".temp 27"
        for cell in $cells; do echo ".include $root/spice/$cell.sp"; done
    } > "$folder/header.sp"
    # the kit's own way of loading its compiled models
    for model in psp103 psp103_nqs r3_cmc mosvar; do
        echo "osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/$model.osdi"
    done > "$folder/.spiceinit"
    if [ "$variant" = initial ]; then
        echo ".ic v(xdut.xcomp.gate_ramp)=1.6 v(xdut.xcomp.gate_pix)=1.6" > "$folder/initial.sp"
    else
        echo "* no initial level" > "$folder/initial.sp"
    fi
    status=0
    (cd "$folder" && timeout 900 ngspice -b bramp_top.sp > run.log 2>&1) || status=$?
    echo "== $variant, ngspice exit $status"
    grep -E "^(v\(|i\(|gate_|ramp_end|cmp_end|avdd_ua)|stepping|op failed|aborted" "$folder/run.log" || true
done
