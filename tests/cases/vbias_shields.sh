# VBIAS between VSS shields in sca_cell and bank_bias, and a sca_cell whose shields float
# (its metal4 tie taken out), which lvs passes and this check must not
set -uo pipefail
python=${PYTHON_EXE:-python3}
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
failed=0

for cell in sca_cell bank_bias; do
    "$python" tests/cases/vbias_shields.py build/gds/$cell.gds $cell > "$work/out" 2>&1 \
        || { sed 's/^/    /' "$work/out"; failed=1; }
done

# the same generator without the tie
cp -r layout tutam "$work/"
"$python" - "$work/layout/sca_cell.tcl" <<'PY'
import re, sys
path = sys.argv[1]
text = open(path).read()
tie = re.search(r"paint_box metal4 [^\n]*track\(n,SHIELD1\)[^\n]*\nforeach net \{VSS SHIELD0 SHIELD1\} \{\n[^\n]*\n\}\n", text)
if not tie:
    sys.exit("the shield tie of sca_cell.tcl was not found")
open(path, "w").write(text[:tie.start()] + text[tie.end():])
PY
mkdir "$work/gds"
(cd "$work" && TUTAM_SIZES=$OLDPWD/build/sizes/sca_bank16.tcl TUTAM_GDS=$work/gds magic -dnull -noconsole \
    -rcfile "$PDK_ROOT/$PDK/libs.tech/magic/$PDK.magicrc" layout/sca_cell.tcl </dev/null > "$work/magic.log" 2>&1)
if [ ! -s "$work/gds/sca_cell.gds" ]; then
    echo "sca_cell without its shield tie was not drawn"
    failed=1
elif "$python" tests/cases/vbias_shields.py "$work/gds/sca_cell.gds" sca_cell > "$work/out" 2>&1; then
    echo "vbias_shields.py passed a sca_cell whose shields float"
    failed=1
fi
exit $failed
