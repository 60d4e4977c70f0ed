# The bank's right end buffers the last b_bias tokens out to TLAST, passes TNEXT in to
# the last slices and the bias track, and carries the rows of the last slice on
set -euo pipefail
python=${PYTHON_EXE:?set PYTHON_EXE to a Python with the klayout module}
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
sizes=build/sizes/sca_bank16.tcl
failed=0

# expect VERDICT FINDING FOLDER B F B_BIAS [SLICES], FINDING an extended regex for a FAIL
expect() {
    local verdict=$1 finding=$2 status=0
    shift 2
    "$python" tests/cases/right_end.py "$@" > "$work/out" 2>&1 || status=$?
    local last
    last=$(tail -n 1 "$work/out")
    if [ "$verdict" = PASS ]; then
        [ "$status" -eq 0 ] && [[ $last =~ ^right\ end\ .*:\ PASS$ ]] && return
    else
        [ "$status" -ne 0 ] && [[ $last =~ ^right\ end\ .*:\ FAIL\ \([0-9]+\ findings\)$ ]] \
            && grep -Eq -- "$finding" "$work/out" && return
    fi
    echo "right_end.py $* should give $verdict ${finding:+($finding)}, gave exit $status:"
    sed 's/^/    /' "$work/out"
    failed=1
}

# pc_cell and bank_tail drawn with other b, f and b_bias into the folder b_f_bias,
# beside the cells that they read
draw() {
    local folder=$work/$1_$2_$3 cell
    mkdir -p "$folder"
    cp build/gds/sr_cell.gds build/gds/sca_cell.gds "$folder/"
    sed -e "s/^b .*/b $1/" -e "s/^f .*/f $2/" -e "s/^b_bias .*/b_bias $3/" "$sizes" > "$folder/sizes.tcl"
    for cell in pc_cell bank_tail; do
        TUTAM_SIZES=$folder/sizes.tcl TUTAM_GDS=$folder magic -dnull -noconsole \
            -rcfile "$PDK_ROOT/$PDK/libs.tech/magic/$PDK.magicrc" layout/$cell.tcl </dev/null > "$folder/$cell.log" 2>&1 \
            && [ -s "$folder/$cell.gds" ] \
            || { echo "$cell with b $1, f $2, b_bias $3 was not drawn:"; grep "$cell.tcl" "$folder/$cell.log"; failed=1; }
    done
}

# the build's own cells, and both range ends
counts=$(awk '$1 == "b" {b = $2} $1 == "f" {f = $2} $1 == "b_bias" {bias = $2} END {print b, f, bias}' "$sizes")
for folder in build/gds build/range/100f/gds build/range/400f/gds; do
    expect PASS "" $folder $counts
done

for other in "1 1 1" "2 2 3" "3 4 6" "1 5 5"; do
    draw $other
    expect PASS "" "$work/${other// /_}" $other 12
done

# the right cells against the wrong counts
expect FAIL "2 token tracks at the right edge, not b_bias \+ f = 4" "$work/1_1_1" 1 1 3 12
expect FAIL "TLAST0 of bank_tail is on left track 1 at the right edge, not right track 2" "$work/2_2_3" 2 3 2 12

# right track 1 not cut, and the tail 5 nm into the last slice and 5 nm away from it
mkdir "$work/uncut" "$work/near" "$work/off"
for folder in uncut near off; do
    cp build/gds/*.gds "$work/$folder/"
done
"$python" - "$work" $counts <<'PYTHON'
import sys
import klayout.db as db
work, behind_bias = sys.argv[1], int(sys.argv[4])
layout = db.Layout()
layout.read(f"{work}/uncut/bank_tail.gds")
cell = layout.cell("bank_tail")
texts = {s.text.string: s.text for i in layout.layer_indexes() for s in cell.shapes(i).each() if s.is_text()}
# right track 1 leaves the last slice on T(b_bias - 1) and comes back as TLAST(b_bias - 1)
riser, out = texts[f"T{behind_bias - 1}"], texts[f"TLAST{behind_bias - 1}"]
metal3 = db.Region(cell.shapes(layout.layer(70, 20))).merged()
track = next(p.bbox() for p in metal3.each() if p.bbox().left == 0 and p.bbox().right == riser.x + 300)
cell.shapes(layout.layer(70, 20)).insert(db.Box(riser.x, track.bottom, out.x, track.top))
layout.write(f"{work}/uncut/bank_tail.gds")
for folder, shift in (("near", -0.005), ("off", 0.005)):
    layout = db.Layout()
    layout.read(f"{work}/{folder}/bank_tail.gds")
    layout.cell("bank_tail").transform(db.DTrans(shift, 0))
    layout.write(f"{work}/{folder}/bank_tail.gds")
PYTHON
expect FAIL "TLAST1 at the right edge carries token 3 itself, not a buffered token" "$work/uncut" $counts 4
expect PASS "" "$work/near" $counts 4
expect FAIL "TOUT of bank_tail does not continue Q of slice 3" "$work/off" $counts 4

# inputs that cannot be checked
mkdir "$work/garbled"
cp build/gds/*.gds "$work/garbled/"
head -c 700 build/gds/bank_tail.gds > "$work/garbled/bank_tail.gds"
expect FAIL "cannot read $work/missing/sr_cell.gds" "$work/missing" $counts
expect FAIL "cannot read $work/garbled/bank_tail.gds" "$work/garbled" $counts
"$python" tests/cases/right_end.py build/gds 1 1 > "$work/out" 2>&1 && { echo "right_end.py ran without b_bias"; failed=1; }
grep -q "^usage" "$work/out" || { echo "right_end.py without b_bias printed no usage"; failed=1; }

exit $failed
