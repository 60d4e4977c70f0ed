# Two storage nodes in one ring, as two slices whose shared leg is gone; each node's own
# ring is open, so the check must fail even though the pair is enclosed
set -euo pipefail
python=${PYTHON_EXE:?set PYTHON_EXE to a Python with the klayout module}
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

"$python" - "$work" <<'PY'
import sys
sys.path.insert(0, "tests/cases")
from guard_ring_layouts import Drawing, ring, storage

drawing = Drawing()
ring(drawing, 0, 0, 59, 30)
for x in [0, 29]:
    storage(drawing, x, 0, name=f"TP{x}")
drawing.save(f"{sys.argv[1]}/merged.gds")
PY

status=0
"$python" layout/guard_ring.py "$work/merged.gds" --nodes 2 > "$work/out" 2>&1 || status=$?
if [ "$status" -ne 0 ] && tail -n 1 "$work/out" | grep -q "^guard ring: FAIL"; then
    exit 0
fi
echo "guard_ring.py merged.gds --nodes 2 should fail with two nodes in one ring, gave exit $status:"
sed 's/^/    /' "$work/out"
exit 1
