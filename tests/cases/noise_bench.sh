# The noise bench on a fake sca_cell whose figures are known by hand
set -euo pipefail
root=$PWD
here=tests/cases/noise_bench
deck=benches/noise.spice
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
failed=0

calc() {
    awk "BEGIN { printf \"%.6g\", $1 }"
}

# bound of a figure in the rows of the configuration
limit() {
    awk -v figure="\"$1\"" '
        /^\[\[/ { block = $0; mine = 0 }
        block == "[[spec]]" && $1 == "figure" && $3 == figure { mine = 1 }
        mine && ($1 == "max" || $1 == "min") { print $1, $3; found = 1; exit }
        END { exit !found }' signoff/tutam.limits.toml signoff/tutam.toml
}
if ! static_limit=$(limit noise_static.static_error_pct); then
    echo "FAILED: no row bounds noise_static.static_error_pct"
    exit 1
fi

# a number with a SPICE suffix
spice_number() {
    awk -v text="$1" 'BEGIN {
        n = split("t g meg k m u n p f", suffix, " ")
        split("1e12 1e9 1e6 1e3 1e-3 1e-6 1e-9 1e-12 1e-15", scale, " ")
        value = text + 0
        rest = tolower(substr(text, length(value "") + 1))
        for (i = 1; i <= n; i++)
            if (rest == suffix[i])
                value *= scale[i]
        printf "%.6g", value
    }'
}

# lower end of the band of the static case
band_low=$(spice_number "$(awk '$1 == "noise" && $4 == "dec" { print $6 }' "$deck")")
if ! awk "BEGIN { exit !($band_low > 0) }"; then
    echo "FAILED: no noise line with a band in $deck"
    exit 1
fi

# fake cell at 27 C
top_ohm=2000
bottom_ohm=1000
cap_ff=250
kt=$(calc "1.380649e-23*300.15")
hand_uv=$(calc "sqrt($kt/($cap_ff*1e-15))*1e6")

# A single-pole loop loses the noise below the band, so a slow top switch sets the
# static error: 1 - sqrt(1 - 2/pi*atan(band_low/fc)).
top_for_error() {
    calc "1/(2*3.14159265*$band_low/(sin(3.14159265/2*(1 - (1 - $1/100)^2))/cos(3.14159265/2*(1 - (1 - $1/100)^2)))*$cap_ff*1e-15) - $bottom_ohm"
}

# run FOLDER EVENTS TOP_OHM [DECK_EDIT [CELL_EDIT]]
run() {
    local folder=$1 events=$2 top=$3 edit=${4:-} cell_edit=${5:-}
    mkdir "$folder"
    sed -e "$cell_edit" "$here/fake_cell.spice" > "$folder/fake_cell.spice"
    sed -e "s|\$ROOT|$root|g" -e "s/events=[0-9][0-9]*/events=$events/" \
        -e "1a .temp 27\n.param vdd=3.3 fake_top_ohm=$top fake_bottom_ohm=$bottom_ohm fake_cap=${cap_ff}f\n.option gmin=1e-17\n.include $folder/fake_cell.spice\n.include $root/$here/devices.spice" \
        ${edit:+-e "$edit"} "$deck" > "$folder/deck.spice"
    if ! grep -q "events=$events " "$folder/deck.spice"; then
        echo "Error: no events parameter in $deck" > "$folder/log"
        return
    fi
    (cd "$folder" && ngspice -b deck.spice > log 2>&1) || echo "Error: ngspice exit code $?" >> "$folder/log"
}

# errors as the sign-off reads them
broken() {
    grep -E -m 1 '^\s*(Error|ERROR|Fatal|FATAL)\b|^\s*error:|simulation\(s\) aborted|interrupted due to error|Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|^Too (few|many) parameters for subcircuit|failed!|^Warning from checkvalid|^Warning: (upper|lower) limit' "$1"
}

printed() {
    awk -v name="$2" '$1 == name && $2 == "=" { value = $3 } END { if (value == "") exit 1; print value }' "$1"
}

# check NAME OUTCOME "FIGURE=HAND[:PERCENT] ..." EVENTS TOP_OHM [DECK_EDIT [CELL_EDIT]]
# A figure must lie within PERCENT (1 unless given) of its hand value. A pass or fail is
# the verdict of the static_error_pct row on a clean run, an error an ngspice error.
check() {
    local name=$1 outcome=$2 hands=$3
    shift 3
    local folder="$work/$name" got=pass pair figure hand tolerance value kind bound
    local details=()
    run "$folder" "$@"
    if line=$(broken "$folder/log"); then
        got=error
        details+=("$(echo "$line" | tr -s ' ')")
        if printed "$folder/log" ktc_noise_uv > /dev/null; then
            details+=("printed its figures")
            got=printed
        fi
    else
        for pair in $hands; do
            figure=${pair%%=*}
            hand=${pair#*=}
            tolerance=1
            if [[ $hand == *:* ]]; then
                tolerance=${hand#*:}
                hand=${hand%%:*}
            fi
            if ! value=$(printed "$folder/log" "$figure") || [[ ! $value =~ ^[-+0-9.eE]+$ ]]; then
                got=error
                details+=("no $figure")
                continue
            fi
            value=$(calc "$value")
            if awk "BEGIN { d = $value - $hand; exit !(d*d <= ($tolerance/100)^2*$hand*$hand) }"; then
                details+=("$figure $value (hand $hand)")
            else
                details+=("$figure $value (hand $hand, off)")
                got=off
            fi
        done
        if value=$(printed "$folder/log" static_error_pct); then
            read -r kind bound <<< "$static_limit"
            if awk "BEGIN { exit !(\"$kind\" == \"max\" ? $value > $bound : $value < $bound) }"; then
                details+=("static_error_pct fails $kind $bound")
                if [ "$got" = pass ]; then
                    got=fail
                fi
            fi
        fi
    fi
    local say="$name: $got$(printf ', %s' "${details[@]}")"
    if [ "$got" = "$outcome" ]; then
        echo "ok: $say"
    else
        echo "FAILED: $say, wanted $outcome"
        failed=1
    fi
}

# The static case alone (events=0), because trnoise draws anew in every run, so the
# transient's figure is a score of the runs outside CI and gates nothing here.
check fake pass \
    "top_switch_ohm=$top_ohm bottom_switch_ohm=$bottom_ohm write_cap_ff=$cap_ff static_noise_uv=$hand_uv" \
    0 "$top_ohm"

# static error just inside and just past the row
check static_inside pass "static_error_pct=1.9:5" 0 "$(top_for_error 1.9)"
check static_past fail "static_error_pct=2.1:5" 0 "$(top_for_error 2.1)"

# densities the static case must refuse
check negative error "" 0 -2000
check nan error "" 0 "$top_ohm" 's/^\(circbyline RBOTTOM .*\)$/\1 m=0/'

# missing or garbled inputs
check no_tp error "" 0 "$top_ohm" "" 's/\<TP\>/PLATE/g'
check no_sizes error "" 0 "$top_ohm" "s|build/sizes/sca_bank16\.spice|$here/missing.spice|"
check garbled_sizes error "" 0 "$top_ohm" 's|^\.include .*/build/sizes/sca_bank16\.spice$|.param vr=1.3.4 ibias=40u tail_w=26.5 tail_l=1 tw=20n c_load=1p vin_lo=0.5 vin_hi=2.5|'

exit $failed
