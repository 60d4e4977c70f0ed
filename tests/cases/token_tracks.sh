# Slice n of a row of sr_cell and pc_cell takes token n - b on A and n + f on B
set -euo pipefail
python=${PYTHON_EXE:?set PYTHON_EXE to a Python with the klayout module}
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
sizes=build/sizes/sca_bank16.tcl
failed=0

# expect VERDICT FINDING FOLDER B F B_BIAS, FINDING an extended regex for a FAIL
expect() {
    local verdict=$1 finding=$2 status=0
    shift 2
    "$python" tests/cases/token_tracks.py "$@" > "$work/out" 2>&1 || status=$?
    local last
    last=$(tail -n 1 "$work/out")
    if [ "$verdict" = PASS ]; then
        [ "$status" -eq 0 ] && [[ $last =~ ^token\ tracks\ .*:\ PASS$ ]] && return
    else
        [ "$status" -ne 0 ] && [[ $last =~ ^token\ tracks\ .*:\ FAIL\ \([0-9]+\ findings\)$ ]] \
            && grep -Eq -- "$finding" "$work/out" && return
    fi
    echo "token_tracks.py $* should give $verdict ${finding:+($finding)}, gave exit $status:"
    sed 's/^/    /' "$work/out"
    failed=1
}

# pc_cell drawn with other b, f and b_bias into the folder b_f_bias, beside the cells it reads
draw() {
    local folder=$work/$1_$2_$3
    mkdir -p "$folder"
    cp build/gds/sr_cell.gds build/gds/sca_cell.gds "$folder/"
    sed -e "s/^b .*/b $1/" -e "s/^f .*/f $2/" -e "s/^b_bias .*/b_bias $3/" "$sizes" > "$folder/sizes.tcl"
    TUTAM_SIZES=$folder/sizes.tcl TUTAM_GDS=$folder magic -dnull -noconsole \
        -rcfile "$PDK_ROOT/$PDK/libs.tech/magic/$PDK.magicrc" layout/pc_cell.tcl </dev/null > "$folder/log" 2>&1 \
        || { echo "pc_cell with b $1, f $2, b_bias $3 was not drawn:"; tail -5 "$folder/log"; failed=1; }
}

# the build's own cell
counts=$(awk '$1 == "b" {b = $2} $1 == "f" {f = $2} $1 == "b_bias" {bias = $2} END {print b, f, bias}' "$sizes")
expect PASS "" build/gds $counts

for counts in "1 1 1" "2 2 3" "3 4 6" "1 5 5"; do
    draw $counts
    expect PASS "" "$work/${counts// /_}" $counts
done

# the right cell against the wrong counts
expect FAIL "B of slice 0 carries token 2, not token 3" "$work/2_2_3" 2 3 3
expect FAIL "the tokens at the right end are \[13, 14, 15\], not 12 to 15" "$work/2_2_3" 2 2 4

# inputs that cannot be checked
mkdir "$work/garbled"
cp build/gds/sr_cell.gds "$work/garbled/"
head -c 700 build/gds/pc_cell.gds > "$work/garbled/pc_cell.gds"
expect FAIL "cannot read $work/missing/sr_cell.gds" "$work/missing" 1 1 2
expect FAIL "cannot read $work/garbled/pc_cell.gds" "$work/garbled" 1 1 2
"$python" tests/cases/token_tracks.py build/gds 1 1 > "$work/out" 2>&1 && { echo "token_tracks.py ran without b_bias"; failed=1; }
grep -q "^usage" "$work/out" || { echo "token_tracks.py without b_bias printed no usage"; failed=1; }

exit $failed
