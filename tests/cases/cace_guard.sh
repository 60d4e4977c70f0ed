# The control block of each transient CACE template on a small RC deck: a transient that
# reaches the deck's tstop writes one line with every figure, and one that stops short
# writes no data file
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

for name in read hold power pedestal noise; do
    template=cace/templates/$name.sch
    if ! grep -q '^\.control$' "$template"; then
        echo "FAILED: $template has no control block"
        failed=1
        continue
    fi
    figures=$(grep -o 'echo .* > ' "$template" | sed -e 's/^echo //' -e 's/ > $//' -e 's/\$&//g')
    count=$(echo "$figures" | wc -w)
    for stop in 100n 50n; do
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
            echo "FAILED: the $name template wrote figures of a transient that stopped at half its tstop"
            failed=1
        fi
    done
done
exit $failed
