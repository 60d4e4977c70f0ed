# EN and RD reach their tracks in sca_cell on straight metal4, at the build's sizes and both range ends
set -euo pipefail
python=${PYTHON_EXE:?set PYTHON_EXE to a Python with the klayout module}
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
failed=0

# expect VERDICT FINDING ARGUMENTS..., FINDING an extended regex for a FAIL
expect() {
    local verdict=$1 finding=$2 status=0
    shift 2
    "$python" tests/cases/slice_columns.py "$@" > "$work/out" 2>&1 || status=$?
    local last
    last=$(tail -n 1 "$work/out")
    if [ "$verdict" = PASS ]; then
        [ "$status" -eq 0 ] && [ "$last" = "slice columns: PASS" ] && return
    else
        [ "$status" -ne 0 ] && [[ $last =~ ^slice\ columns:\ FAIL\ \([0-9]+\ findings\)$ ]] \
            && grep -Eq -- "$finding" "$work/out" && return
    fi
    echo "slice_columns.py $* should give $verdict ${finding:+($finding)}, gave exit $status:"
    sed 's/^/    /' "$work/out"
    failed=1
}

expect PASS "" build/gds build/range/100f/gds build/range/400f/gds

# EN 0.05 too near its neighbour, and EN over the capacitor
expect FAIL "EN column of slice 1 .*: 0.250 um from metal4 of another net" build/gds --move EN=-0.05
expect FAIL "EN column of slice 1 at x 12.000: joins 1 other net" build/gds --at EN=12

# inputs that cannot be checked
mkdir "$work/garbled" "$work/wrong"
cp build/gds/sr_cell.gds build/gds/pc_cell.gds "$work/garbled/"
printf 'not a layout\n' > "$work/garbled/sca_cell.gds"
cp build/gds/sr_cell.gds build/gds/pc_cell.gds "$work/wrong/"
cp build/gds/pc_cell.gds "$work/wrong/sca_cell.gds"
expect FAIL "cannot read $work/missing/sr_cell.gds" "$work/missing"
expect FAIL "cannot read $work/garbled/sca_cell.gds" "$work/garbled"
expect FAIL "wrong/sca_cell.gds has no cell sca_cell" "$work/wrong"
"$python" tests/cases/slice_columns.py > "$work/out" 2>&1 && { echo "slice_columns.py ran without a folder"; failed=1; }
grep -q "^usage" "$work/out" || { echo "slice_columns.py without a folder printed no usage"; failed=1; }

exit $failed
