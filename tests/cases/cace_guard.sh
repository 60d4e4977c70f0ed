# The control block of each CACE template whose deck runs a transient, on a small RC deck:
# a transient that reaches the deck's tstop writes one line with every figure, and one
# that stops short of it, by half or by 1e-5, writes no data file
set -euo pipefail
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
failed=0

# a deck that defines every figure of the template as 1.5 and runs its transient to $2
fake_deck() {
    local figures=$1 stop=$2
    echo "* RC deck standing in for a bench"
    echo ".param tstop=100n"
    echo ".csparam tstop={tstop}"
    echo "V1 IN 0 PULSE(0 1 10n 1n 1n 40n 100n)"
    echo "R1 IN OUT 1k"
    echo "C1 OUT 0 1p"
    echo ".control"
    echo "set num_threads=1"
    echo "tran 0.1n $stop"
    for figure in $figures; do
        echo "let $figure = 1.5"
    done
    # the power template reads these two averages
    echo "let current_all = 1.5u"
    echo "let current_cycled = 1.5u"
    echo ".endc"
}

# the template's control block, with CACE's conditions filled in
control_block() {
    sed -n '/^\.control$/,/^\.endc$/p' "$1" \
        | sed -e "s#CACE\\\\{simpath\\\\}#$work#g" -e 's#CACE\\{filename\\}#run#g' -e 's#CACE\\{N\\}#0#g'
}

transient=0
for template in cace/templates/*.sch; do
    name=$(basename "$template" .sch)
    if ! deck=$(grep -o 'benches/[a-z_0-9]*\.spice' "$template"); then
        echo "FAILED: $template includes no deck of benches/"
        failed=1
        continue
    fi
    if ! grep -q '^ *tran ' "$deck"; then
        continue
    fi
    transient=$((transient + 1))
    if ! grep -q '^\.control$' "$template"; then
        echo "FAILED: $template has no control block"
        failed=1
        continue
    fi
    figures=$(grep -o 'echo .* > ' "$template" | sed -e 's/^echo //' -e 's/ > $//' -e 's/\$&//g')
    count=$(echo "$figures" | wc -w)
    for stop in 100n 99.999n 50n; do
        rm -f "$work/run_0.data"
        { echo "* $name template on the RC deck"; fake_deck "$figures" "$stop"; echo ".end"; } > "$work/bench.spice"
        { echo "* $name template"; echo ".include $work/bench.spice"; control_block "$template"; echo ".end"; } > "$work/top.spice"
        if ! (cd "$work" && ngspice -b top.spice > "$work/$name-$stop.log" 2>&1); then
            echo "FAILED: ngspice on the $name template, stop at $stop"
            failed=1
            continue
        fi
        if [ "$stop" = 100n ]; then
            if [ ! -f "$work/run_0.data" ]; then
                echo "FAILED: the $name template wrote no data file for a whole transient"
                failed=1
            elif [ "$(wc -w < "$work/run_0.data")" -ne "$count" ] || grep -qv '^\(1\.5 \?\)*$' "$work/run_0.data"; then
                echo "FAILED: the $name template wrote '$(cat "$work/run_0.data")', not $count figures of 1.5"
                failed=1
            fi
        elif [ -f "$work/run_0.data" ]; then
            echo "FAILED: the $name template wrote figures of a transient that stopped at $stop, short of its tstop of 100n"
            failed=1
        fi
    done
done
if [ "$transient" -eq 0 ]; then
    echo "FAILED: no template in cace/templates runs a transient deck"
    failed=1
fi
exit $failed
