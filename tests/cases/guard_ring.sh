# Guard-ring check on synthetic storage cells, each case beside its limit
set -euo pipefail
python=${PYTHON_EXE:?set PYTHON_EXE to a Python with the klayout module}
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
"$python" tests/cases/guard_ring_layouts.py "$work"
failed=0

# expect VERDICT FINDING GDS [CELL], FINDING an extended regex for a FAIL
expect() {
    local verdict=$1 finding=$2 status=0
    shift 2
    "$python" layout/guard_ring.py "$@" > "$work/out" 2>&1 || status=$?
    local last
    last=$(tail -n 1 "$work/out")
    if [ "$verdict" = PASS ]; then
        [ "$status" -eq 0 ] && [ "$last" = "guard ring: PASS" ] && return
    else
        [ "$status" -ne 0 ] && [[ $last =~ ^guard\ ring:\ FAIL\ \([0-9]+\ findings\)$ ]] \
            && grep -Eq -- "$finding" "$work/out" && return
    fi
    echo "guard_ring.py $* should give $verdict ${finding:+($finding)}, gave exit $status:"
    sed 's/^/    /' "$work/out"
    failed=1
}

# ring and contact
expect PASS "" "$work/clean.gds"
expect PASS "" "$work/clean.gds" sca_cell
expect FAIL "capm at .* not inside a closed p\+ guard ring" "$work/no_ring.gds"
expect FAIL "capm at .* not inside a closed p\+ guard ring" "$work/gap.gds"
expect FAIL "capm at .* not inside a closed p\+ guard ring" "$work/cut.gds"
expect PASS "" "$work/touch.gds"
expect PASS "" "$work/overlap.gds"
expect FAIL "guard ring at .* is on no labelled net, not VSS" "$work/floating.gds"
expect FAIL "guard ring at .* is on no labelled net, not VSS" "$work/unlabelled.gds"
expect FAIL "guard ring at .* is on VDD, not VSS" "$work/other_net.gds"

# n-well
expect FAIL "n-well at \(23.000, 23.000\) inside the guard ring" "$work/nwell.gds"
expect FAIL "diffusion in n-well" "$work/drain_in_nwell.gds"

# storage poly and diffusion at the hole edge and one grid step past it
expect PASS "" "$work/poly_edge.gds"
expect FAIL "poly at .* is outside the guard ring" "$work/poly_out.gds"
expect PASS "" "$work/diffusion_edge.gds"
expect FAIL "diffusion at .* is outside the guard ring" "$work/diffusion_out.gds"

# two storage nodes
expect FAIL "TP2: capm at .* not inside" "$work/two_caps_inner_first.gds"
expect FAIL "TP2: capm at .* not inside" "$work/two_caps_outer_first.gds"
expect PASS "" "$work/two_rings.gds"

# the count of storage nodes, one each side of the drawn two, and rings that share a leg
expect PASS "" "$work/two_rings.gds" --nodes 2
expect FAIL "sca_cell has 2 storage nodes, not 1" "$work/two_rings.gds" --nodes 1
expect FAIL "sca_cell has 2 storage nodes, not 3" "$work/two_rings.gds" --nodes 3
expect PASS "" "$work/shared_leg.gds" --nodes 2
if ! grep -q "^2 storage nodes in 2 closed rings$" "$work/out"; then
    echo "guard_ring.py shared_leg.gds --nodes 2 should count 2 closed rings:"
    sed 's/^/    /' "$work/out"
    failed=1
fi
expect FAIL "usage" "$work/clean.gds" --nodes
expect FAIL "usage" "$work/clean.gds" --nodes 0
expect FAIL "usage" "$work/clean.gds" --nodes two

# inputs that cannot be checked
printf 'not a layout\n' > "$work/garbled.gds"
head -c 700 "$work/clean.gds" > "$work/truncated.gds"
expect FAIL "cannot read .*missing.gds" "$work/missing.gds"
expect FAIL "is not a GDS file" "$work/garbled.gds"
expect FAIL "cannot read .*truncated.gds" "$work/truncated.gds"
expect FAIL "has no capm" "$work/no_capm.gds"
expect FAIL "has no cell sca_cell" "$work/wrong_cell.gds" sca_cell
expect FAIL "usage"

exit $failed
