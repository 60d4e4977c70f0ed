# The lead-in meets bias_enable with TPREV on the right-running tracks and TIN on the
# token chain, and the lead-out leaves TNEXT on the left-running tracks at its left edge
set -euo pipefail
python=${PYTHON_EXE:?set PYTHON_EXE to a Python with the klayout module}
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
sizes=build/sizes/sca_bank16.tcl
failed=0

# expect VERDICT FINDING ARGUMENTS..., FINDING an extended regex for a FAIL
expect() {
    local verdict=$1 finding=$2 status=0
    shift 2
    "$python" tests/cases/lead_rows.py "$@" > "$work/out" 2>&1 || status=$?
    local last
    last=$(tail -n 1 "$work/out")
    if [ "$verdict" = PASS ]; then
        [ "$status" -eq 0 ] && [[ $last =~ ^lead\ rows\ .*:\ PASS$ ]] && return
    else
        [ "$status" -ne 0 ] && [[ $last =~ ^lead\ rows\ .*:\ FAIL\ \([0-9]+\ findings\)$ ]] \
            && grep -Eq -- "$finding" "$work/out" && return
    fi
    echo "lead_rows.py $* should give $verdict ${finding:+($finding)}, gave exit $status:"
    sed 's/^/    /' "$work/out"
    failed=1
}

# the lead rows and the left end drawn with other b, f and b_bias into the folder b_f_bias
draw() {
    local folder=$work/$1_$2_$3 cell
    mkdir -p "$folder"
    cp build/gds/sr_cell.gds build/gds/bank_bias.gds "$folder/"
    sed -e "s/^b .*/b $1/" -e "s/^f .*/f $2/" -e "s/^b_bias .*/b_bias $3/" "$sizes" > "$folder/sizes.tcl"
    for cell in leadin_enable leadout_enable sca_leadin sca_leadout bias_enable bank_head; do
        TUTAM_SIZES=$folder/sizes.tcl TUTAM_GDS=$folder magic -dnull -noconsole \
            -rcfile "$PDK_ROOT/$PDK/libs.tech/magic/$PDK.magicrc" layout/$cell.tcl </dev/null > "$folder/$cell.log" 2>&1 \
            && [ -s "$folder/$cell.gds" ] \
            || { echo "$cell with b $1, f $2, b_bias $3 was not drawn:"; grep "$cell.tcl" "$folder/$cell.log"; failed=1; }
    done
}

# the build's own cells, and both range ends
counts=$(awk '$1 == "f" {f = $2} $1 == "b_bias" {bias = $2} END {print f, bias}' "$sizes")
for folder in build/gds build/range/100f/gds build/range/400f/gds; do
    expect PASS "" $folder $counts
done

for other in "1 1 1" "2 2 3" "3 4 6" "1 5 5"; do
    draw $other
    set -- $other
    expect PASS "" "$work/${other// /_}" $2 $3
done

# the right cells against the wrong counts
expect FAIL "sca_leadin is 72.0 um wide, not b_bias = 4 pitches" "$work/2_2_3" 2 4
expect FAIL "sca_leadout has no T\[2\] label" "$work/2_2_3" 3 3

# the lead-in abutted, and 5 nm short of bias_enable
expect PASS "" build/gds $counts --gap 0
expect FAIL "right track 1 at bias_enable's left edge carries no token of sca_leadin, not T\[1\]" build/gds $counts --gap 0.005
expect FAIL "TIN of bank_head does not carry T\[1\] of sca_leadin" build/gds $counts --gap 0.005

# inputs that cannot be checked
mkdir "$work/garbled"
cp build/gds/*.gds "$work/garbled/"
head -c 700 build/gds/sca_leadout.gds > "$work/garbled/sca_leadout.gds"
expect FAIL "cannot read $work/missing/sca_leadin.gds" "$work/missing" $counts
expect FAIL "cannot read $work/garbled/sca_leadout.gds" "$work/garbled" $counts
"$python" tests/cases/lead_rows.py build/gds 1 > "$work/out" 2>&1 && { echo "lead_rows.py ran without b_bias"; failed=1; }
grep -q "^usage" "$work/out" || { echo "lead_rows.py without b_bias printed no usage"; failed=1; }

exit $failed
