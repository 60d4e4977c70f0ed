# The schematic takes every size from the sizes file
set -euo pipefail
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
mkdir -p "$HOME/.xschem"

netlist() {
    xschem -n -s -q -x --rcfile xschem/xschemrc --preinit "set tutam_sizes $1" -o "$2" xschem/sca_cell.sch
}

# other sizes reach the netlist
sed -e 's/^follower_w .*/follower_w   13.0/' -e 's/^cap_w .*/cap_w        7.0/' build/sizes/sca_bank16.tcl > "$work/other.tcl"
mkdir "$work/other"
netlist "$work/other.tcl" "$work/other"
grep -q '^XMF VDD TP SRC VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=13.0 ' "$work/other/sca_cell.spice"
cap_l=$(awk '$1 == "cap_l" {print $2}' build/sizes/sca_bank16.tcl)
grep -q "^XC TP BP sky130_fd_pr__cap_mim_m3_1 W=7.0 L=$cap_l " "$work/other/sca_cell.spice"

# a missing size stops xschem
grep -v '^top_w ' build/sizes/sca_bank16.tcl > "$work/missing.tcl"
mkdir "$work/missing"
if netlist "$work/missing.tcl" "$work/missing"; then
    echo "xschem netlisted with no top_w"
    exit 1
fi
test ! -e "$work/missing/sca_cell.spice"
