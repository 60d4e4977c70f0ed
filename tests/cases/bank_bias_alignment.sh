# bank_bias lines up with the storage row of slice 0 (width, height, n-well, rails, the
# VSS and VBIAS tracks, the tap column at the ring leg), at the build's sizes and both
# range ends
set -euo pipefail
python=${PYTHON_EXE:?set PYTHON_EXE to a Python with the klayout module}
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
failed=0

# expect VERDICT FINDING FOLDER..., FINDING a fixed string of a FAIL
expect() {
    local verdict=$1 finding=$2 status=0
    shift 2
    "$python" tests/cases/bank_bias_alignment.py "$@" > "$work/out" 2>&1 || status=$?
    local last
    last=$(tail -n 1 "$work/out")
    if [ "$verdict" = PASS ]; then
        [ "$status" -eq 0 ] && [ "$last" = "bank_bias alignment: PASS" ] && return
    else
        [ "$status" -ne 0 ] && grep -qF -- "$finding" "$work/out" && return
    fi
    echo "bank_bias_alignment.py $* should give $verdict ${finding:+($finding)}, gave exit $status:"
    sed 's/^/    /' "$work/out"
    failed=1
}

expect PASS "" build/gds build/range/100f/gds build/range/400f/gds

# the tracks of bank_bias one grid step, 5 nm, above those of sca_cell
mkdir "$work/shifted"
cp build/gds/sca_cell.gds "$work/shifted/"
"$python" - build/gds/bank_bias.gds "$work/shifted/bank_bias.gds" <<'PYTHON'
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
metal3 = layout.find_layer(70, 20)
layout.cell("bank_bias").shapes(metal3).transform(db.DTrans(0, 0.005))
layout.write(sys.argv[2])
PYTHON
expect FAIL "metal3 at the right edge" "$work/shifted"

# bank_bias cut 5 nm short of the pitch, and its tap columns 0.1 short of its edge
mkdir "$work/narrow" "$work/tapless"
cp build/gds/sca_cell.gds "$work/narrow/"
cp build/gds/sca_cell.gds "$work/tapless/"
"$python" - build/gds/bank_bias.gds "$work" <<'PYTHON'
import sys
import klayout.db as db
for folder, layers, cut in (("narrow", None, 0.005), ("tapless", [(65, 44)], 0.1)):
    layout = db.Layout()
    layout.read(sys.argv[1])
    cell = layout.cell("bank_bias")
    cell.flatten(-1, True)
    right = db.Region(cell.shapes(layout.find_layer(68, 20))).bbox().right
    keep = db.Region(db.Box(-10**9, -10**9, right - round(cut / layout.dbu), 10**9))
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if layers is None or (info.layer, info.datatype) in layers:
            shapes = db.Region(cell.shapes(index)) & keep
            cell.shapes(index).clear()
            cell.shapes(index).insert(shapes)
    layout.write(f"{sys.argv[2]}/{folder}/bank_bias.gds")
PYTHON
expect FAIL "right edge at 23.995, not at sca_cell's pitch of 24.0" "$work/narrow"
expect FAIL "tap at the right edge []" "$work/tapless"

# inputs that cannot be checked
expect FAIL "cannot read it" "$work/missing"
mkdir "$work/garbled"
cp build/gds/sca_cell.gds "$work/garbled/"
head -c 700 build/gds/bank_bias.gds > "$work/garbled/bank_bias.gds"
expect FAIL "cannot read it" "$work/garbled"
expect FAIL "usage"

exit $failed
