v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {the sign-off's read bench at the conditions of the run} 0 -60 0 0 0.4 0.4 {}
C {devices/code_shown.sym} 0 0 0 0 {name=bench only_toplevel=false value="
.param MC_MM_SWITCH=CACE\{mc\} MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include CACE\{templates\}/corner_CACE\{corner\}.spice
.option seed=CACE\{seed\} gmin=1e-17
.temp CACE\{temperature\}
.param vdd=CACE\{vdd\}
.include CACE\{DUT_path\}
* the lead rows as the sign-off's benches had them: a drawn cell enters them extracted
.include CACE\{root\}/build/signoff/tutam/netlists/sca_leadin.spice
.include CACE\{root\}/build/signoff/tutam/netlists/sca_leadout.spice
.include CACE\{root\}/benches/read.spice
.control
* a transient that stopped before its end writes no data file, so that CACE and
* tutam agree fail on the run instead of reading the unset figures as zeros
if time[length(time) - 1] < 0.999999*$&tstop
    echo the transient stopped before $&tstop s so the run writes no figures
else
    echo $&settle_error_mv $&read_settle_ns $&turn_on_ns $&inl_pct $&misread_cells > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
end
.endc
"}
