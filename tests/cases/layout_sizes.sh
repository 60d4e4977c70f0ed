# Every drawn cell's generator stops on a missing or garbled size and names it
set -euo pipefail
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
sizes=build/sizes/sca_bank16.tcl
failed=0

draw() {
    TUTAM_SIZES=$1 TUTAM_GDS=$work/gds magic -dnull -noconsole \
        -rcfile "$PDK_ROOT/$PDK/libs.tech/magic/$PDK.magicrc" "layout/$2.tcl" </dev/null > "$work/log" 2>&1
}

# expect CELL CASE MESSAGE: the generator fails, says MESSAGE and writes no GDS
expect() {
    local cell=$1 case=$2 message=$3 status=0
    rm -rf "$work/gds"
    draw "$work/$case.tcl" "$cell" || status=$?
    if [ "$status" -ne 0 ] && grep -qF -- "$cell.tcl: $work/$case.tcl $message" "$work/log" \
        && [ ! -e "$work/gds/$cell.gds" ]; then
        return
    fi
    echo "$cell with $case sizes should stop with '$message', gave exit $status:"
    grep -F "$cell.tcl" "$work/log" | sed 's/^/    /' || true
    failed=1
}

for key in pitch bias_w; do
    grep -v "^$key " "$sizes" > "$work/missing_$key.tcl"
    sed "s/^$key .*/$key 24.0.0/" "$sizes" > "$work/garbled_$key.tcl"
done
sed 's/^l_min .*/l_min -0.5/' "$sizes" > "$work/negative.tcl"
sed 's/^l_min .*/l_min 0/' "$sizes" > "$work/zero.tcl"
grep -v '^b ' "$sizes" > "$work/no_b.tcl"
grep -v '^f ' "$sizes" > "$work/no_f.tcl"
sed 's/^b_bias .*/b_bias 2.5/' "$sizes" > "$work/fraction.tcl"
sed -e 's/^b .*/b 3/' -e 's/^b_bias .*/b_bias 2/' "$sizes" > "$work/behind.tcl"

for generator in layout/*.tcl; do
    cell=$(basename "$generator" .tcl)
    [ "$cell" = draw ] && continue
    expect "$cell" missing_pitch "has no size pitch"
    expect "$cell" garbled_pitch "gives pitch a value that is not a number: 24.0.0"
    # the lead rows only place stages and read no device size
    case $cell in sca_leadin|sca_leadout) continue ;; esac
    expect "$cell" negative "gives l_min a value that is not positive: -0.5"
    expect "$cell" zero "gives l_min a value that is not positive: 0"
done

# the stages of the lead rows
expect sca_leadin fraction "gives b_bias a value that is not a whole number: 2.5"
expect sca_leadout no_f "has no size f"

# the diode of bank_bias
expect bank_bias missing_bias_w "has no size bias_w"
expect bank_bias garbled_bias_w "gives bias_w a value that is not a number: 24.0.0"

# the token tracks of pc_cell
expect pc_cell no_b "has no size b"
expect pc_cell no_f "has no size f"
expect pc_cell fraction "gives b_bias a value that is not a whole number: 2.5"
expect pc_cell behind "gives b = 3 above b_bias = 2"

# the cells that read other cells' GDS stop without it
rm -rf "$work/gds"
for cell in sr_cell pc_cell sca_slice bias_enable bank_head leadin_enable sca_leadout sca_bank sca_chip; do
    status=0
    draw "$sizes" "$cell" || status=$?
    if [ "$status" -eq 0 ] || ! grep -qF "$cell.tcl: can't read $work/gds/" "$work/log"; then
        echo "$cell with no GDS beside it should stop with can't read, gave exit $status"
        failed=1
    fi
done

# the same sizes whole draw the cells, each after those it reads
rm -rf "$work/gds"
for cell in sca_cell sr_cell pc_cell bank_bias sca_slice bias_enable bank_head \
        leadin_enable leadout_enable sca_leadin sca_leadout; do
    draw "$sizes" "$cell"
    test -s "$work/gds/$cell.gds"
done

exit $failed
