# The lead_shift bench on ideal lead rows whose figures are known by hand
set -euo pipefail
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
failed=0

# Each fake stage is an ideal delay of one clock period, so the lead-out's token crosses
# half the supply half a period and half the 1 ns edge after edge 2: 33.85 ns at
# tclk = 66.7 ns.
params=".param vdd=3.3 tclk=66.7n"
stage() {
    cat <<SPICE
.subckt delay in out
E1 a 0 in 0 1
R1 a b 1k
T1 b 0 c 0 Z0=1k TD={$1}
R2 c 0 1k
E2 out 0 c 0 2
.ends
SPICE
}

# run CASE LEADIN LEADOUT: the deck with these cells, its printed figures in $work/CASE.out
run() {
    local name=$1
    sed "s|^\.include \$ROOT/build/sizes/sca_bank16.spice|$params|" benches/lead_shift.spice \
        | sed '/^\.end$/d' > "$work/$name.sp"
    printf '%s\n%s\n.end\n' "$2" "$3" >> "$work/$name.sp"
    (cd "$work" && ngspice -b "$name.sp" > "$name.out" 2>&1) || true
}

figure() {
    awk -v name="$2" '$1 == name && $2 == "=" { print $3 }' "$work/$1.out" | tail -n 1
}

# expect CASE ERRORS DELAY_NS: the figures, or "error" when the run must stop
expect() {
    local errors delay want=${3:-}
    errors=$(figure "$1" lead_shift_errors)
    delay=$(figure "$1" lead_delay_ns)
    if [ "$2" = error ]; then
        if [ -z "$errors" ]; then return; fi
    elif [ -n "$errors" ] && awk -v a="$errors" -v b="$2" -v c="$delay" -v d="$want" \
            'BEGIN { exit !(a == b && (d == "" || (c - d < 0.05 && d - c < 0.05))) }'; then
        return
    fi
    echo "lead_shift $1 should give errors $2 ${want:+delay $want ns}, gave errors '${errors}' delay '${delay}':"
    tail -n 5 "$work/$1.out" | sed 's/^/    /'
    failed=1
}

leadin() {
    stage "$1"
    cat <<SPICE
.subckt sca_leadin VDD VSS CLK RST TIN T1 T0
X0 TIN T0 delay
X1 T0 T1 delay
.ends
SPICE
}
leadout() {
    cat <<SPICE
.subckt sca_leadout VDD VSS CLK RST TIN T0
X0 TIN T0x delay
V0 T0y 0 $1
B0 T0 0 V=v(T0x)+v(T0y)
.ends
SPICE
}

# in time, then one output high a period longer than its own (one error, just past the
# limit of none), then the lead-out a period late (high in the wrong two periods)
run good "$(leadin tclk)" "$(leadout 0)"
expect good 0 33.85
run long "$(leadin tclk)" "$(leadout 'PWL(0 0 340n 0 341n 3.3 380n 3.3 381n 0)')"
expect long 1
sed 's/^X0 TIN T0x delay$/X0 TIN T0w delay\nX9 T0w T0x delay/' <<<"$(leadout 0)" > "$work/late.cells"
run late "$(leadin tclk)" "$(cat "$work/late.cells")"
expect late 2

# a deck whose lead rows are missing must stop
run missing "" ""
expect missing error

exit $failed
