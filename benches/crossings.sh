#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
printf 'set num_threads=1\n' > "$work/.spiceinit"

# SATURATION PROBES
# Margin |Vds| - |Vdsat| of one finger of each device, least over its own sweep
saves="save all"
for polarity in n p; do
    : > "$work/margins_$polarity"
    for device in mref1 mout1_1 cref1 cout1_1; do
        instance="@m.xmirror_$polarity.x$device.msky130_fd_pr__${polarity}fet_01v8"
        saves+=" $instance[vds] $instance[vdsat]"
        label=${device%_1}
        printf 'let margin_%s_%s = vecmin(abs(%s[vds]) - abs(%s[vdsat]))\nprint margin_%s_%s\n' \
            "$polarity" "$label" "$instance" "$instance" "$polarity" "$label" >> "$work/margins_$polarity"
    done
done
echo "$saves" > "$work/saves"

# CROSSINGS
# The three signed-off corners come first, for reference
while read -r process vdd temp; do
    sed -e "s#^\.lib .*#.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice $process\n.temp $temp#" \
        -e "s#^\.include \.\./build#.include $PWD/build#" \
        -e "s#^\.param vdd=.*#.param vdd=$vdd#" \
        -e "/^\.control$/r $work/saves" \
        -e "/^dc voutput_n /r $work/margins_n" \
        -e "/^dc voutput_p /r $work/margins_p" \
        benches/mirror.sp > "$work/deck.sp"
    figures=$(cd "$work" && SPICE_USERINIT_DIR="$work" ngspice -b deck.sp 2>&1 |
        awk '/^(n|p)_copy_error_pct = / { printf "%s=%.3g ", $1, $3 }
             /^margin_/ { split($1, part, "_"); found++
                          if (!(part[2] in least) || $3 < least[part[2]]) { least[part[2]] = $3; device[part[2]] = part[3] } }
             END { if (found == 8) printf "least_n_margin=%.3g V (%s) least_p_margin=%.3g V (%s)",
                                          least["n"], device["n"], least["p"], device["p"] }')
    case "$figures" in
        *n_copy_error_pct=*p_copy_error_pct=*least_n_margin=*least_p_margin=*) ;;
        *) echo "no figures at $process $vdd V $temp C" >&2; exit 1 ;;
    esac
    echo "$process $vdd V $temp C: $figures"
done <<'CORNERS'
tt 1.80 27
ss 1.62 -40
ff 1.98 85
ff 1.62 85
ff 1.62 -40
ss 1.98 -40
ss 1.62 85
sf 1.80 27
fs 1.80 27
sf 1.62 -40
fs 1.62 -40
CORNERS
