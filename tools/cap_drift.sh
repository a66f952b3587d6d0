#!/bin/bash
# Capacitor-mismatch offset at two supplies
set -euo pipefail
if [ $# -lt 3 ]; then
    echo "usage: [JOBS=N] tools/cap_drift.sh OUTDIR SEED SEED..." >&2
    exit 2
fi
root=$(cd "$(dirname "$0")/.." && pwd)
out=$1; shift
pdk=${PDK_ROOT:-/opt/pdk}
models=$pdk/ihp-sg13g2/libs.tech/ngspice/models
jobs_max=${JOBS:-2}
mkdir -p "$out"

# run benches/offset.sp with only the capacitors' mismatch models
run() {
    local seed=$1 vdd=$2 dir=$out/seed${1}_vdd$2
    mkdir -p "$dir"
    rm -f "$dir/offset.txt"
    cp "$pdk/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$dir/.spiceinit"
    echo "set num_threads=1" >> "$dir/.spiceinit"
    {
        echo "* capacitor mismatch only, seed $seed, $vdd V"
        echo ".lib $models/cornerMOSlv.lib mos_tt"
        echo ".lib $models/cornerRES.lib res_typ"
        echo ".lib $models/cornerCAP.lib cap_typ_mismatch"
        echo ".option seed=$seed reltol=1e-4 method=gear rshunt=1e11"
        echo ".temp 27"
        echo ".param vdd=$vdd"
        for cell in so_opamp trim_dac clkgen bias caps_so1 caps_so2 caps_so3; do echo ".include $root/spice/$cell.sp"; done
        tail -n +2 "$root/benches/offset.sp" | sed "s#\$ROOT#$root#g"
    } > "$dir/run.sp"
    echo "seed $seed, $vdd V: running in $dir" >&2
    local started=$SECONDS
    if ! (cd "$dir" && PDK_ROOT=$pdk PDK=ihp-sg13g2 ngspice -b run.sp > run.log 2>&1); then
        echo "seed $seed, $vdd V: ngspice failed, see $dir/run.log" >&2
        return 1
    fi

    # check the log for simulator failures
    if grep -qiE "timestep too small|singular matrix|no convergence|aborted" "$dir/run.log"; then
        echo "seed $seed, $vdd V: simulation failed, see $dir/run.log" >&2
        return 1
    fi
    echo "seed $seed, $vdd V: done in $((SECONDS - started)) s" >&2
}

# run at most jobs_max simulations at once, and fail if any failed
pids=()
for seed in "$@"; do
    for vdd in 1.1 1.3; do
        while [ "$(jobs -rp | wc -l)" -ge "$jobs_max" ]; do wait -n || true; done
        run "$seed" "$vdd" &
        pids+=($!)
    done
done
failed=0
for pid in "${pids[@]}"; do wait "$pid" || failed=1; done
if [ "$failed" -ne 0 ]; then
    echo "error: at least one run failed" >&2
    exit 1
fi

cd "$root"
python3 -m measure.offset_drift "$out" "$@"
