# The bias enable's look-ahead token is 15 + f, so with f = 2 its B must be TNEXT[1]. The
# bank is drawn and checked in LVS at b 2, f 2, b_bias 3 as a range end of its own.
# Slow (about three minutes): it draws every cell and runs signoff's lvs.
set -uo pipefail
end=f2
sizes=spec/sizes/sca_bank16_$end.tcl
trap 'rm -rf "$sizes" build/range/$end build/signoff/range-$end' EXIT
sed -e 's/^b .*/b                    2/' -e 's/^f .*/f                    2/' \
    -e 's/^b_bias .*/b_bias               3/' build/sizes/sca_bank16.tcl > "$sizes"

make --no-print-directory RANGE_ENDS=$end range > /dev/null || { echo "the bank at f = 2 was not drawn"; exit 1; }
signoff run signoff/range.toml -D end=$end --only lvs > "build/range/$end/lvs.log" 2>&1
if grep -q "^PASS  lvs" "build/range/$end/lvs.log"; then
    exit 0
fi
echo "the bank and the chip at b 2, f 2, b_bias 3 should pass lvs:"
grep "fail " "build/range/$end/lvs.log" | cut -c1-400
exit 1
