#!/usr/bin/env bash
# Closed loop at tt with behavioural blocks swapped for transistor cells, one step at a time: swap.sh STEP
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
step=${1:-}
case $step in
    0|1|2|3) ;;
    *) echo "usage: swap.sh STEP (0, 1, 2 or 3)" >&2; exit 2 ;;
esac

export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export PDK=ihp-sg13g2
kit=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice
measure=$root/build/cmake/meas/bowra-measure
folder=$root/build/work/swap/$step
mkdir -p "$folder"
cd "$folder"

if [ ! -x "$measure" ]; then
    (cd "$root" && cmake -S . -B build/cmake > /dev/null && cmake --build build/cmake > /dev/null)
fi

# ring tuning at tt
# The ring bench is rerun into our own folder whenever ring or bias is newer than its table,
# because a run into build/signoff would empty the other corners there. The lock keeps two
# steps started together from running it at once.
tuning=${TUNING:-$root/build/work/swap/ring_tt/ring_tuning.txt}
if [ -z "${TUNING:-}" ]; then
    mkdir -p "$root/build/work/swap"
    exec 9> "$root/build/work/swap/ring.lock"
    flock 9
    if [ ! -s "$tuning" ] || [ "$root/circuits/ring.spice" -nt "$tuning" ] || [ "$root/circuits/bias.spice" -nt "$tuning" ]; then
        (cd "$root" && signoff sim signoff/bowra.toml ring --corner tt -j 1 --out build/work/swap/ring_run > "$root/build/work/swap/ring_run.log" 2>&1) \
            || { echo "ring bench failed, see build/work/swap/ring_run.log" >&2; exit 1; }
        mkdir -p "$(dirname "$tuning")"
        cp "$root/build/work/swap/ring_run/spec/ring/tt/ring_tuning.txt" "$tuning"
    fi
    flock -u 9
fi

# timing of the run
vdd=1.2
t_release=20e-9
t_enable=25e-9
t_run=1000e-9
phase_step=1e-9
tstep=${TSTEP:-20p}

# band, pump code and lock voltage from the table
python3 - "$tuning" > run.param <<'EOF'
import math
import sys

N, F_TARGET, FC, R = 10, 1.0e9, 4.24e6, 8e3
V_MID, V_LOW, V_HIGH = 0.575, 0.40, 0.75

curves = {}
with open(sys.argv[1]) as table:
    next(table)
    for line in table:
        band, vctrl, f_ghz = line.split()
        curves.setdefault(int(band), []).append((float(vctrl), float(f_ghz) * 1e9))
if sorted(curves) != list(range(8)):
    sys.exit(f"{sys.argv[1]}: the tuning table does not hold all eight bands")

def frequency(curve, vctrl):
    for (v0, f0), (v1, f1) in zip(curve, curve[1:]):
        if v0 <= vctrl <= v1:
            return f0 + (f1 - f0) * (vctrl - v0) / (v1 - v0)
    raise ValueError(vctrl)

def voltage(curve, target):
    for (v0, f0), (v1, f1) in zip(curve, curve[1:]):
        if f0 <= target <= f1 and f1 > f0:
            return v0 + (target - f0) * (v1 - v0) / (f1 - f0)
    return None

fmid = [frequency(curves[band], V_MID) for band in range(8)]
kvco = [(frequency(curves[band], V_HIGH) - frequency(curves[band], V_LOW)) / (V_HIGH - V_LOW) for band in range(8)]
reach = {band: voltage(curves[band], F_TARGET) for band in range(8)}
band = min((band for band in reach if reach[band] is not None), key=lambda band: abs(reach[band] - V_MID))

needed = 2 * math.pi * N * FC / (R * kvco[band])
levels = [16e-6 * 1.17 ** code for code in range(8)]
code = min(range(8), key=lambda level: abs(math.log(levels[level] / needed)))

print(f".param band={band} code={code} ndiv={N}")
print(f".param vlock_table={reach[band]:.5f} vlock_fit={V_MID + (F_TARGET - fmid[band]) / kvco[band]:.5f}")
print(f".param kvco_band={kvco[band]:.5e} icp_needed={needed:.4e}")
print(".param " + " ".join(f"fmid{index}={value:.5e}" for index, value in enumerate(fmid)))
print(".param " + " ".join(f"kvco{index}={value:.5e}" for index, value in enumerate(kvco)))
EOF
param() { sed -n "s/.* $1=\([^ ]*\).*/\1/p" run.param | head -1; }
band=$(param band)
code=$(param code)

# The behavioural ring starts where its straight-line fit gives 1.0 GHz, the transistor ring
# where its own table does.
if [ "$step" -ge 2 ]; then
    vlock=$(param vlock_table)
else
    vlock=$(param vlock_fit)
fi

# kit and spiceinit
cat > .spiceinit <<EOF
set num_threads=1
set ng_nomodcheck
set wr_singlescale
set wr_vecnames
osdi $kit/osdi/psp103.osdi
osdi $kit/osdi/psp103_nqs.osdi
osdi $kit/osdi/r3_cmc.osdi
osdi $kit/osdi/mosvar.osdi
EOF

header() {
    cat <<EOF
* BOWRA swap step $step, $1
.lib $kit/models/cornerMOSlv.lib mos_tt
.lib $kit/models/cornerMOShv.lib mos_tt
.lib $kit/models/cornerRES.lib res_typ
.lib $kit/models/cornerCAP.lib cap_typ
.lib $kit/models/cornerHBT.lib hbt_typ
.lib $kit/models/cornerDIO.lib dio_tt
.include $kit/models/sg13g2_bondpad.lib
.temp 25
.param vdd=$vdd
.include $here/cells_behavioural.sp
EOF
    for cell in lpf bias pfd pump ring fbdiv outdiv preset; do
        if uses "$cell"; then
            echo ".include $root/circuits/$cell.spice"
        fi
    done
    echo ".include run.param"
}

uses() {
    case $1 in
        lpf) true ;;
        bias|pfd|pump) [ "$step" -ge 1 ] ;;
        ring) [ "$step" -ge 2 ] ;;
        fbdiv|outdiv|preset) [ "$step" -ge 3 ] ;;
    esac
}

body() {
    local t_ref=$1 t_enable=$2
    cat <<EOF
.param t_ref=$t_ref t_release=$t_release t_enable=$t_enable vlock=$vlock
.param band2={floor(band/4)} band1={floor(band/2)-2*floor(band/4)} band0={band-2*floor(band/2)}
.param code2={floor(code/4)} code1={floor(code/2)-2*floor(code/4)} code0={code-2*floor(code/2)}

vvdd vdd 0 {vdd}

* reference, 100 MHz through 100 ohm with 100 ps edges
vref ref_source 0 pulse(0 {vdd} {t_ref} 100p 100p 4.9n 10n)
rref ref_source ref 100

* static codes through 1 kohm, N = 10
vband2 band2_source 0 {band2*vdd}
vband1 band1_source 0 {band1*vdd}
vband0 band0_source 0 {band0*vdd}
vcode2 code2_source 0 {code2*vdd}
vcode1 code1_source 0 {code1*vdd}
vcode0 code0_source 0 {code0*vdd}
rband2 band2_source band2 1k
rband1 band1_source band1 1k
rband0 band0_source band0 1k
rcode2 code2_source code2 1k
rcode1 code1_source code1 1k
rcode0 code0_source code0 1k
rn3 vdd n3 1k
rn2 n2 0 1k
rn1 vdd n1 1k
rn0 n0 0 1k
rpd pd 0 1k

* divider reset released between ring edges, PFD and pump enabled 5 ns later
vrst rst_source 0 pwl(0 {vdd} {t_release} {vdd} {t_release+100p} 0)
venable enable_source 0 pwl(0 0 {t_enable} 0 {t_enable+100p} {vdd})
rrst rst_source div_rst 1k
rpfd_en enable_source pfd_en 1k
rpump_en enable_source pump_en 1k
rout_en enable_source out_en 1k

EOF
    if uses bias; then
        echo "xbias vdd 0 pd iref_pump iref_amp iref_ring bias"
        echo "xpfd vdd 0 ref fb pfd_en up upb dn dnb pwin pfd"
        echo "xpump vdd 0 up upb dn dnb pump_en code2 code1 code0 iref_pump iref_amp vctrl pump"
    else
        echo "xpfd vdd 0 ref fb pfd_en up upb dn dnb pwin pfd_behavioural"
        echo "xpump vdd 0 up upb dn dnb pump_en code2 code1 code0 iref_pump iref_amp vctrl pump_behavioural"
    fi
    echo "xlpf vctrl vz 0 lpf"
    if uses ring; then
        echo "xring vdd 0 vctrl band2 band1 band0 iref_ring pd ring_out ring"
    else
        echo "xring vdd 0 vctrl band2 band1 band0 iref_ring pd ring_out ring_behavioural"
        echo "+ fmid0={fmid0} fmid1={fmid1} fmid2={fmid2} fmid3={fmid3} fmid4={fmid4} fmid5={fmid5} fmid6={fmid6} fmid7={fmid7}"
        echo "+ kvco0={kvco0} kvco1={kvco1} kvco2={kvco2} kvco3={kvco3} kvco4={kvco4} kvco5={kvco5} kvco6={kvco6} kvco7={kvco7}"
    fi
    if uses fbdiv; then
        cat <<EOF
xfbdiv vdd 0 ring_out n3 n2 n1 n0 div_rst fb fbdiv
xoutdiv vdd 0 ring_out div_rst out_en fb clk_out outdiv
xpreset vdd 0 sel1 sel0 bypass vctrl vz preset
rsel1 sel1 0 1k
rsel0 sel0 0 1k
rbypass bypass 0 1k

* the converter's clock input
xclock_load clk_out 0 cap_cmim w=11.55u l=11.55u
EOF
    else
        echo "xfbdiv vdd 0 ring_out n3 n2 n1 n0 div_rst fb fbdiv_behavioural"
        cat <<EOF

* preset gates on vctrl, until the cell itself is placed
cpreset_vctrl vctrl 0 20f
EOF
    fi
    if [ "$step" -eq 2 ]; then
        cat <<EOF

* clock inputs of fbdiv and outdiv, as the ring bench loads them
xfb1p fb1 ring_out vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u
xfb1n fb1 ring_out 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
xfb2p fb2 fb1 vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=1 as=1.392p ad=1.392p ps=10.18u pd=10.18u
xfb2n fb2 fb1 0 0 sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.696p ad=0.696p ps=5.38u pd=5.38u
xod1p od1 ring_out vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u
xod1n od1 ring_out 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
xod2p od2 od1 vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=1 as=1.392p ad=1.392p ps=10.18u pd=10.18u
xod2n od2 od1 0 0 sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.696p ad=0.696p ps=5.38u pd=5.38u
cw_fb2 fb2 0 6f
cw_od2 od2 0 6f
EOF
    fi
    cat <<EOF

* wiring between the cells, as estimated in bowra_top
cw_vctrl vctrl 0 15f
cw_ring_out ring_out 0 12f
cw_fb fb 0 10f
cw_up up 0 4f
cw_upb upb 0 4f
cw_dn dn 0 4f
cw_dnb dnb 0 4f
cw_iref_pump iref_pump 0 8f
cw_iref_amp iref_amp 0 8f
cw_iref_ring iref_ring 0 8f
cpwin pwin 0 5f

.ic v(vctrl)={vlock} v(vz)={vlock}
EOF
    if uses ring; then
        echo ".ic v(xring.n1)=0 v(xring.n2)={vdd}"
    else
        echo ".ic v(xring.deviation)=0"
    fi
    echo ".options method=trap xmu=0.45"
    echo ".save v(ref) v(fb) v(vctrl) v(vz) v(up) v(dn) v(ring_out)"
}

run() {
    local name=$1 t_stop=$2 vectors=$3
    {
        echo ".control"
        echo "tran $tstep $t_stop 0 $tstep"
        echo "wrdata $name.txt $vectors"
        echo ".endc"
        echo ".end"
    } >> "$name.sp"
    local cpu
    TIMEFORMAT=%U+%S
    if ! cpu=$( { time ngspice -b "$name.sp" > "$name.log" 2>&1; } 2>&1 ); then
        echo "ngspice failed on step $step, see $folder/$name.log" >&2
        exit 1
    fi
    python3 -c "print($cpu)"
}

figure() { sed -n "s/^$1 = //p"; }

# first fb edge with the loop open
{ header "first fb edge"; body 5e-9 1; } > first_edge.sp
cpu_first=$(run first_edge "$(python3 -c "print($t_enable + 15e-9)")" "v(ref) v(fb) v(vctrl)")
t_fb=$("$measure" edges --signal 'v(fb)' --threshold 0.6 --from "$t_release" first_edge.txt | figure first_rise_s)

# ref leads that edge by the phase step, counted at its half-level crossing 50 ps into the edge
t_ref=$(python3 -c "print(($t_fb - $phase_step - 50e-12) % 10e-9)")
t_from=$(python3 -c "print($t_fb - $phase_step - 0.5e-9)")
t_stop=$(python3 -c "print($t_enable + $t_run)")
{ header "closed loop"; body "$t_ref" "$t_enable"; } > closed_loop.sp
cpu_loop=$(run closed_loop "$t_stop" "v(ref) v(fb) v(vctrl) v(vz) v(up) v(dn) v(ring_out)")

# figures
t_hold=$(python3 -c "print($t_stop - 300e-9)")
"$measure" phase --ref 'v(ref)' --fb 'v(fb)' --threshold 0.6 --from "$t_from" --tolerance 20e-12 --hold 300e-9 \
    --sequence phase_error.txt closed_loop.txt > phase.txt
"$measure" phase --ref 'v(ref)' --fb 'v(fb)' --threshold 0.6 --from "$t_from" --tolerance 10e-12 --hold 300e-9 \
    closed_loop.txt > phase_10ps.txt

# vctrl, the fb period and the pump pulse widths over the hold span, where a loop out of lock shows
for signal in vctrl fb up dn; do
    case $signal in
        vctrl) what="average --signal v(vctrl)" ;;
        fb) what="period --signal v(fb) --threshold 0.6" ;;
        *) what="duty --signal v($signal) --threshold 0.6" ;;
    esac
    $measure $what --from "$t_hold" closed_loop.txt > "$signal.txt" 2>&1 || true
done
width() { python3 -c "print(round(float('$(figure duty_mean_pct < "$1.txt")' or 'nan') * 100, 1))"; }

echo "step = $step"
echo "band = $band"
echo "code = $code"
echo "vlock_start_v = $vlock"
for name in settle_ns hold_pp_ps final_ps settled; do
    echo "$name = $(figure "$name" < phase.txt)"
done
echo "settle_10ps_ns = $(figure settle_ns < phase_10ps.txt)"
echo "vctrl_end_v = $(figure average < vctrl.txt)"
echo "fb_period_ns = $(figure period_mean_ns < fb.txt)"
echo "up_width_ps = $(width up)"
echo "dn_width_ps = $(width dn)"
echo "cpu_s = $(python3 -c "print(round($cpu_first + $cpu_loop, 1))")"
