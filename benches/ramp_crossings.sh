#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
kit="$PDK_ROOT/sky130A/libs.tech/combined"

# MODEL HEADER
# The same files that sign-off includes for a corner, for any process, resistor and capacitor.
header() {
    local process=$1 res=$2 cap=$3 temp=$4 vdd=$5 rescap
    rescap="res_${res/nom/typical}__cap_${cap/nom/typical}"
    printf '.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.param corner_factor=1\n'
    printf '.param process_mc_factor=1\n.param mismatch_factor=1\n'
    for file in "continuous/parameters_fet_$process" "continuous/parameters_res_$res" "continuous/parameters_cap_$cap" \
                continuous/models_global continuous/models_fet continuous/models_bjt continuous/models_diodes \
                continuous/models_resistors continuous/models_capacitors "corners/$process" \
                "corners/$process/specialized_cells" "rescap/$rescap" "rescap/${rescap}__lin"; do
        printf '.include %s/%s.spice\n' "$kit" "$file"
    done
    printf '.temp %s\n' "$temp"
}

# CROSSINGS
# process, supply, temperature, resistors, capacitors
run() {
    local process=$1 vdd=$2 temp=$3 res=$4 cap=$5 folder
    folder="$work/${process}_${vdd}_${temp}_${res}_${cap}"
    mkdir -p "$folder"
    printf 'set num_threads=1\n' > "$folder/.spiceinit"
    {
        echo "ramp at $process, $vdd V, $temp C, res $res, cap $cap"
        header "$process" "$res" "$cap" "$temp" "$vdd"
        sed -e '1d' -e '/^\.lib /d' \
            -e "s#^\.include \.\./build#.include $PWD/build#" \
            -e "s#^\.param vdd=.*#.param vdd=$vdd#" \
            -e "s#^\.param coarse=.*#.param coarse=42#" -e "s#^\.param fine=.*#.param fine=28#" benches/ramp_trim.sp
    } > "$folder/ramp_trim.sp"
    figures=$(cd "$folder" && SPICE_USERINIT_DIR="$folder" ngspice -b ramp_trim.sp 2>&1 |
        awk '/^(trimmed_na|slope_v_per_us) = / { printf "%s=%.4g ", $1, $3 }')
    case "$figures" in
        *trimmed_na=*slope_v_per_us=*) ;;
        *) echo "no figures at $process $vdd V $temp C res $res cap $cap" >&2; return 1 ;;
    esac
    # Trim needed: the slope at 49.6 MHz over the slope at the nominal code (coarse 42, fine 28)
    needed=$(echo "$figures" | awk -F'slope_v_per_us=' '{ printf "%.3f", 0.04844 / $2 }')
    echo "$process $vdd V $temp C res $res cap $cap: ${figures}trim_needed=$needed"
}
export -f run header
export work kit

xargs -P 2 -L 1 bash -c 'run "$@"' _ <<'CROSSINGS'
tt 1.80 27 nom nom
ss 1.62 -40 low low
ff 1.98 85 high high
ss 1.62 -40 high high
ff 1.98 85 low low
ss 1.98 85 high high
ff 1.62 -40 low low
sf 1.62 -40 high high
fs 1.98 85 low low
CROSSINGS
