# The bank's left end takes token -b_bias on A and the bias track on B, buffers the
# first f tokens out to TFIRST, and meets slice 0 and bank_bias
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
    "$python" tests/cases/left_end.py "$@" > "$work/out" 2>&1 || status=$?
    local last
    last=$(tail -n 1 "$work/out")
    if [ "$verdict" = PASS ]; then
        [ "$status" -eq 0 ] && [[ $last =~ ^left\ end\ .*:\ PASS$ ]] && return
    else
        [ "$status" -ne 0 ] && [[ $last =~ ^left\ end\ .*:\ FAIL\ \([0-9]+\ findings\)$ ]] \
            && grep -Eq -- "$finding" "$work/out" && return
    fi
    echo "left_end.py $* should give $verdict ${finding:+($finding)}, gave exit $status:"
    sed 's/^/    /' "$work/out"
    failed=1
}

# pc_cell, bias_enable and bank_head drawn with other b, f and b_bias into the folder
# b_f_bias, beside the cells that they read
draw() {
    local folder=$work/$1_$2_$3 cell
    mkdir -p "$folder"
    cp build/gds/sr_cell.gds build/gds/sca_cell.gds build/gds/bank_bias.gds "$folder/"
    sed -e "s/^b .*/b $1/" -e "s/^f .*/f $2/" -e "s/^b_bias .*/b_bias $3/" "$sizes" > "$folder/sizes.tcl"
    for cell in pc_cell bias_enable bank_head; do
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
    expect PASS "" "$work/${other// /_}" $other 8
done

# the right cells against the wrong counts
expect FAIL "A of slice 0 carries right track 2 from the left edge, not right track 1" "$work/2_2_3" 1 2 3 8
expect FAIL "5 token tracks at the left edge, not b_bias \+ f = 6" "$work/2_2_3" 2 2 4 8

# bias_enable's left track 1 not cut, and bank_bias 0.395 and 0.405 um right of its
# place: its BEN riser, 0.4 wide, still touches the EN column at the first and not at the second
mkdir "$work/uncut" "$work/near" "$work/off"
for folder in uncut near off; do
    cp build/gds/*.gds "$work/$folder/"
done
"$python" - "$work" <<'PYTHON'
import sys
import klayout.db as db
work = sys.argv[1]
layout = db.Layout()
layout.read(f"{work}/uncut/bias_enable.gds")
cell = layout.cell("bias_enable")
xs = sorted(s.text.x for i in layout.layer_indexes() for s in cell.shapes(i).each()
            if s.is_text() and s.text.string in ("T0", "TFIRST0"))
# the left half of left track 1 ends 0.3 um past the TFIRST0 riser
metal3 = db.Region(cell.shapes(layout.layer(70, 20))).merged()
track = next(p.bbox() for p in metal3.each() if p.bbox().left == 0 and p.bbox().right == xs[0] + 300)
cell.shapes(layout.layer(70, 20)).insert(db.Box(xs[0], track.bottom, xs[1], track.top))
layout.write(f"{work}/uncut/bias_enable.gds")
for folder, shift in (("near", 0.395), ("off", 0.405)):
    layout = db.Layout()
    layout.read(f"{work}/{folder}/bank_bias.gds")
    layout.cell("bank_bias").transform(db.DTrans(shift, 0))
    layout.write(f"{work}/{folder}/bank_bias.gds")
PYTHON
expect FAIL "the TFIRST0 riser of bias_enable carries token 0, not left track 1" "$work/uncut" $counts 4
expect PASS "" "$work/near" $counts 4
expect FAIL "EN of bias_enable does not reach BEN of bank_bias" "$work/off" $counts 4

# inputs that cannot be checked
mkdir "$work/garbled"
cp build/gds/*.gds "$work/garbled/"
head -c 700 build/gds/bias_enable.gds > "$work/garbled/bias_enable.gds"
expect FAIL "cannot read $work/missing/sr_cell.gds" "$work/missing" $counts
expect FAIL "cannot read $work/garbled/bias_enable.gds" "$work/garbled" $counts
"$python" tests/cases/left_end.py build/gds 1 1 > "$work/out" 2>&1 && { echo "left_end.py ran without b_bias"; failed=1; }
grep -q "^usage" "$work/out" || { echo "left_end.py without b_bias printed no usage"; failed=1; }

exit $failed
