# The read, hold and power benches on fake banks whose figures are known by hand
set -euo pipefail
root=$PWD
here=tests/cases/bank_benches
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
failed=0

# Cases that show a bug in a deck, with the one figure that misses. They do not fail
# while that figure alone misses, and they fail once the deck is fixed, until they are
# taken off this list.
declare -A known=(
)

calc() {
    awk "BEGIN { printf \"%.6g\", $1 }"
}

# a plain number on the .param lines of a file
param() {
    awk -v name="$2" '
        $1 == ".param" || $1 == "+" {
            for (i = 2; i <= NF; i++)
                if (split($i, pair, "=") == 2 && pair[1] == name)
                    value = pair[2]
        }
        END {
            if (value !~ /^[-+0-9.eE]+$/)
                exit 1
            print value
        }' "$1"
}

# bound of a figure in the limits
limit() {
    awk -v figure="\"$1\"" '
        /^\[\[/ { block = $0; mine = 0 }
        block == "[[spec]]" && $1 == "figure" && $3 == figure { mine = 1 }
        mine && ($1 == "max" || $1 == "min") { print $1, $3; exit }' signoff/tutam.limits.toml
}

# figures of a bench that spec rows judge
judged() {
    awk -F'"' -v bench="$1" '$1 ~ /^figure *= *$/ && index($2, bench ".") == 1 {
        print substr($2, length(bench) + 2) }' signoff/tutam.limits.toml
}

# sizes
sizes=build/sizes/sca_bank16.spice
tclk_ns=$(calc "$(param $sizes tclk)*1e9")
b=$(param $sizes b)
f=$(param $sizes f)
ibias_ua=$(calc "$(param $sizes ibias)*1e6")
vin_lo=$(calc "$(param $sizes vin_lo)")
vin_hi=$(calc "$(param $sizes vin_hi)")

# inputs of the 32 reads
vin=()
middle=()
repeat=""
for k in $(seq 0 31); do
    vin[k]=$(calc "$(param benches/read.spice "p$((k % 16))")")
    if [ "$k" -ge 16 ]; then
        vin[k]=$(calc "$vin_lo + $vin_hi - ${vin[k]}")
    fi
    if awk "BEGIN { exit !(${vin[k]} > $vin_lo + 1e-3 && ${vin[k]} < $vin_hi - 1e-3) }"; then
        middle+=("$k")
    fi
    if [ -z "$repeat" ] && [ "$k" -gt 0 ] && [ "${vin[k]}" = "${vin[k - 1]}" ]; then
        repeat=$k
    fi
done
first_middle=${middle[0]}
last_middle=${middle[-1]}
some_middle=${middle[${#middle[@]} / 2]}
: "${repeat:?the read pattern repeats no input from one read to the next}"

# The fake column is off its level by the error until 31 ns after the edge and then
# falls to the level in 10 ns, so it stays within 1 mV from 41 ns - 10 ns * 1 mV / error.
settle_ns() {
    calc "41 - 10/$1"
}

# A read at an end of the range moves the mean of the reads at its end, and with them
# the line. The fake's line falls with the input, so a read that is high at the low
# end widens the span and one at the high end narrows it.
endpoint_inl() {
    local k=$1 pct=$2 count=0 sign=-1 j
    for j in $(seq 0 31); do
        if [ "${vin[j]}" = "${vin[k]}" ]; then
            count=$((count + 1))
        fi
    done
    if [ "${vin[k]}" = "$vin_lo" ]; then
        sign=1
    fi
    calc "$pct*(1 - 1/$count)/(1 + $sign*$pct/(100*$count))"
}

# A buffer draws four bias branches. Cell n is enabled from token n-b to token n+f-1,
# so in the last read period of a lone bank fewer than b+f buffers are on.
buffer_ua=$(calc "4*$ibias_ua")
cycled_on=$(awk -v b="$b" -v f="$f" 'BEGIN {
    for (n = 0; n < 16; n++)
        for (p = 0; p < 16; p++)
            if (p >= n - b && p <= n + f - 1)
                on++
    printf "%.6g", on/16 }')
stuck_on=$(awk -v b="$b" 'BEGIN {
    for (p = 0; p < 16; p++)
        on += p + b + 1 < 16 ? p + b + 1 : 16
    printf "%.6g", on/16 }')

# fixed current for a ratio
fixed_for() {
    calc "$buffer_ua*(16 - $1*$cycled_on)/($1 - 1)"
}

power_fake() {
    echo -buffer_ua "$buffer_ua" -branch_ua "$ibias_ua" -logic_ua "$(calc "$(fixed_for "$1") - $ibias_ua")"
}

# power_hand RATIO [ALLON_SETTLE RELEASE_SETTLE]
power_hand() {
    local fixed
    fixed=$(fixed_for "$1")
    echo "current_ratio=$1 current_ratio_hand=$(calc "(16 + $fixed/$buffer_ua)/($b + $f + $fixed/$buffer_ua)")" \
        "buffers_on=$cycled_on fixed_ua=$fixed buffer_ua=$buffer_ua" \
        "allon_settle_mv=${2:-0.5} release_settle_mv=${3:-0.5}"
}

# one run in its own folder
run() {
    local bench=$1 folder=$2
    shift 2
    mkdir "$folder"
    tclsh $here/fake.tcl "$bench" "$@" > "$folder/fake.spice"
    sed -e "s|^\.include \$ROOT/build/xschem/bank/sca_bank16_chain\(_top\)\?\.spice\$|.include $folder/fake.spice|" \
        -e "s|\$ROOT|$root|g" \
        -e "1a .param vdd=3.3\n.include $root/$here/devices.spice" "benches/$bench.spice" > "$folder/deck.spice"
    if ! grep -qx "\.include $folder/fake.spice" "$folder/deck.spice" \
            || grep -q "sca_bank16_chain\(_top\)\?\.spice" "$folder/deck.spice"; then
        echo "Error: the fake bank does not replace the chain in benches/$bench.spice" > "$folder/log"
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

# check BENCH NAME OUTCOME "FIGURE=HAND ..." [fake options]
# A pass or fail is the verdict of the spec rows on a clean run, with each figure within
# 1 % of its hand value. An error is an ngspice error or a failed measure.
check() {
    local bench=$1 name=$2 outcome=$3 hands=$4
    shift 4
    local folder="$work/$bench-$name" got=pass line pair figure hand value kind bound
    local details=() off=()
    run "$bench" "$folder" "$@"
    if line=$(broken "$folder/log"); then
        got=error
        details+=("$(echo "$line" | tr -s ' ')")
    else
        for pair in $hands; do
            figure=${pair%%=*}
            hand=${pair#*=}
            if ! value=$(printed "$folder/log" "$figure") || [[ ! $value =~ ^[-+0-9.eE]+$ ]]; then
                got=error
                details+=("no $figure")
                continue
            fi
            value=$(calc "$value")
            if awk "BEGIN { d = $value - $hand; h = $hand; exit !(d*d <= 1e-4*h*h || (h == 0 && d*d < 1e-12)) }"; then
                details+=("$figure $value (hand $hand)")
            else
                details+=("$figure $value (hand $hand, off)")
                off+=("$figure")
            fi
        done
        while read -r figure; do
            if ! value=$(printed "$folder/log" "$figure"); then
                got=error
                continue
            fi
            read -r kind bound <<< "$(limit "$bench.$figure")"
            if awk "BEGIN { exit !(\"$kind\" == \"max\" ? $value > $bound : $value < $bound) }"; then
                details+=("$figure fails $kind $bound")
                if [ "$got" = pass ]; then
                    got=fail
                fi
            fi
        done < <(judged "$bench")
    fi

    local say miss=${known[$bench-$name]:-}
    say="$bench $name: $got$(printf ', %s' "${details[@]}")"
    if [ "$got" != "$outcome" ]; then
        echo "FAILED: $say, wanted $outcome"
        failed=1
    elif [ -n "$miss" ] && [ "${off[*]}" = "${miss%% *}" ]; then
        echo "KNOWN MISS: $say (${miss#* })"
    elif [ -n "$miss" ] && [ "${#off[@]}" -eq 0 ]; then
        echo "FIXED: $say; take it off the known misses"
        failed=1
    elif [ "${#off[@]}" -eq 0 ]; then
        echo "ok: $say"
    else
        echo "FAILED: $say"
        failed=1
    fi
}

# read limits
inside_on=$(calc "$tclk_ns - 1")
late_on=$(calc "$tclk_ns + 1")
check read inside pass \
    "settle_error_mv=1.95 read_settle_ns=$(settle_ns 1.95) turn_on_ns=$inside_on inl_pct=0.95 misread_cells=0" \
    -settle "9 1.95" -turn_on "20 $inside_on" -inl "$some_middle 0.95"
check read settle_past fail \
    "settle_error_mv=2.05 read_settle_ns=$(settle_ns 2.05) turn_on_ns=40 inl_pct=0 misread_cells=0" \
    -settle "9 2.05"
check read turn_on_past fail \
    "settle_error_mv=0.5 turn_on_ns=$late_on inl_pct=0 misread_cells=0" \
    -turn_on "20 $late_on"
check read inl_past fail \
    "settle_error_mv=0.5 turn_on_ns=40 inl_pct=1.05 misread_cells=1" \
    -inl "$some_middle 1.05"

# read worst first and last
check read worst_first pass \
    "settle_error_mv=1.8 read_settle_ns=$(settle_ns 1.8) turn_on_ns=60 inl_pct=0.9 misread_cells=0" \
    -settle "0 1.8 31 1.2" -turn_on "0 60 31 50" -inl "$first_middle 0.9 $last_middle 0.6"
check read worst_last pass \
    "settle_error_mv=1.8 read_settle_ns=$(settle_ns 1.8) turn_on_ns=60 inl_pct=0.9 misread_cells=0" \
    -settle "0 1.2 31 1.8" -turn_on "0 50 31 60" -inl "$first_middle 0.6 $last_middle 0.9"
check read endpoint_first fail "inl_pct=$(endpoint_inl 0 1.2) misread_cells=1" -inl "0 1.2"
check read endpoint_last fail "inl_pct=$(endpoint_inl 31 1.2) misread_cells=1" -inl "31 1.2"

# read misreads by cell
check read misread_twice fail "inl_pct=1.5 misread_cells=1" \
    -inl "$first_middle 1.5 $((first_middle + 16)) 1.2"
check read misread_two fail "inl_pct=1.3 misread_cells=2" \
    -inl "$first_middle 1.3 $last_middle 1.1"

# read returns into the band
check read source_rings pass "turn_on_ns=60" -turn_on "20 60" -ring 20

# The first read whose input repeats the one before starts within 1 mV of its level.
check read column_kick pass "settle_error_mv=1.5 read_settle_ns=$(settle_ns 1.5)" -settle "$repeat 1.5"

# read on broken banks
check read no_slice7 error "" -omit xslice7
check read no_src error "" -rename "SRC OUT"
check read source_stuck error "" -stuck 7
check read source_slewing error "" -slewing 7
check read column_flat error "" -column flat
check read column_ramp fail "settle_error_mv=$(calc "20*($tclk_ns - 31)/($tclk_ns - 2.5)")" -column ramp
check read no_start_port error "" -ports short
check read floating_ground error "" -ground VSS

# hold
check hold inside pass "droop_mv=1.95 hold_misread_cells=0" -droop "7 -1.95"
check hold past fail "droop_mv=2.05 hold_misread_cells=0" -droop "7 -2.05"
check hold worst_first pass "droop_mv=1.8" -droop "0 -1.8 15 1.2"
check hold worst_last pass "droop_mv=1.8" -droop "0 1.2 15 -1.8"
check hold misread pass "droop_mv=0 hold_misread_cells=1" -inl "$first_middle 1.05"

# hold on broken banks
check hold no_slice7 error "" -omit xslice7
check hold no_tp error "" -rename "TP PLATE"

# power
check power inside pass "$(power_hand 4.05)" $(power_fake 4.05)
check power past fail "$(power_hand 3.95)" $(power_fake 3.95)
fixed=$(fixed_for 4.05)
check power enables_stuck fail \
    "current_ratio=$(calc "(16*$buffer_ua + $fixed)/($stuck_on*$buffer_ua + $fixed)")" \
    $(power_fake 4.05) -enables stuck
check power silent error ""
check power no_start_port error "" $(power_fake 4.05) -ports short

# Reads 0 to 15 are the readout with ALLON high and reads 16 to 31 the power-cycled one.
check power settle_first pass "$(power_hand 4.5 1.8 1.2)" $(power_fake 4.5) -settle "0 1.8 31 1.2"
check power settle_second pass "$(power_hand 4.5 1.2 1.8)" $(power_fake 4.5) -settle "15 1.2 16 1.8"

# The sign-off renames a probe for the extracted bank only where the path is literal and
# starts at the bank placed at the deck's top level.
for bench in read hold clocked_hold; do
    count=$(grep -c 'v(xbank\.xslice[0-9]*\.xcell\.[a-z]*)' "benches/$bench.spice" || true)
    if others=$(grep -o 'v(x[^)]*)' "benches/$bench.spice" | grep -v '^v(xbank\.xslice[0-9]*\.xcell\.[a-z]*)$'); then
        echo "FAILED: $bench probes $(echo $others), which the sign-off does not rename for the extracted bank"
        failed=1
    elif [ "$count" -eq 0 ]; then
        echo "FAILED: $bench probes no cell of the bank"
        failed=1
    else
        echo "ok: $bench probes $count cell nodes by literal paths"
    fi
done

exit $failed
