#!/usr/bin/env bash
# Behavioural loop at one corner, or the measurement's own test: run.sh [tt|slow|fast|test]
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
corner=${1:-${CORNER:-tt}}

export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export PDK=ihp-sg13g2
folder=$root/build/work/behavioural/$corner
mkdir -p "$folder"
cd "$folder"

# known answer, then a missing fb that must fail
if [ "$corner" = test ]; then
    ngspice -b "$here/phase_error_test.sp" > known.log 2>&1 || { echo "known answer missed, see $folder/known.log" >&2; exit 1; }
    if ngspice -b -D missing "$here/phase_error_test.sp" > missing.log 2>&1; then
        echo "a missing fb was not caught, see $folder/missing.log" >&2
        exit 1
    fi
    echo "phase error measurement: known answer met, missing fb caught"
    exit 0
fi

case $corner in
    tt) res=res_typ cap=cap_typ vdd=1.2 temp=25 ;;
    slow) res=res_wcs cap=cap_wcs vdd=1.14 temp=125 ;;
    fast) res=res_bcs cap=cap_bcs vdd=1.26 temp=-40 ;;
    *) echo "unknown corner $corner (tt, slow, fast or test)" >&2; exit 2 ;;
esac

# corner lines, with the relative includes pointed back at the source folder
sed -e "s/cornerRES.lib res_typ$/cornerRES.lib $res/" \
    -e "s/cornerCAP.lib cap_typ$/cornerCAP.lib $cap/" \
    -e "s/^\.param vdd=1\.2$/.param vdd=$vdd/" \
    -e "s/^\.temp 25$/.temp $temp/" \
    -e "s#^\.include \([^/]\)#.include $here/\1#" \
    "$here/loop_behavioural.sp" > loop_behavioural.sp
for line in "cornerRES.lib $res" "cornerCAP.lib $cap" ".param vdd=$vdd" ".temp $temp"; do
    grep -qF "$line" loop_behavioural.sp || { echo "no corner line '$line' in the deck" >&2; exit 1; }
done

if ! ngspice -b -D errors=errors.txt loop_behavioural.sp > run.log 2>&1; then
    echo "ngspice failed at $corner, see $folder/run.log" >&2
    exit 1
fi
grep -E '^[a-z_]+ = [-0-9.eE+]+$' run.log
