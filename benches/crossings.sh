#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
printf 'set num_threads=1\n' > "$work/.spiceinit"

# Saturation margin |Vds| - |Vdsat| of one finger of each device
probes=""
for polarity in n p; do
    for device in mref1 cref1 cout1; do
        instance="@m.xmirror_$polarity.x$device.msky130_fd_pr__${polarity}fet_01v8"
        probes+="let margin_${polarity}_$device = abs($instance[vds]) - abs($instance[vdsat])"$'\n'
    done
done
echo "$probes" > "$work/probes"

while read -r process vdd temp; do
    sed -e "s#^\.lib .*#.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice $process\n.temp $temp#" \
        -e "s#^\.include \.\./build#.include $PWD/build#" \
        -e "s#^\.param vdd=.*#.param vdd=$vdd#" \
        -e "/^op$/r $work/probes" \
        -e '/^\.endc/i print margin_n_mref1 margin_n_cref1 margin_n_cout1 margin_p_mref1 margin_p_cref1 margin_p_cout1' \
        benches/mirror.sp > "$work/deck.sp"
    figures=$(cd "$work" && SPICE_USERINIT_DIR="$work" ngspice -b deck.sp 2>&1 |
        awk '/^(n_copy_error_pct|p_copy_error_pct|margin_)/ { printf "%s=%.3g ", $1, $3 }')
    [ -n "$figures" ] || { echo "no figures at $process $vdd V $temp C" >&2; exit 1; }
    echo "$process $vdd V $temp C: $figures"
done <<'CORNERS'
ff 1.62 85
ff 1.62 -40
ss 1.98 -40
ss 1.62 85
sf 1.80 27
fs 1.80 27
sf 1.62 -40
fs 1.62 -40
CORNERS
