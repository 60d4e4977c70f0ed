v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {the sign-off's noise_static bench at the conditions of the run} 0 -60 0 0 0.4 0.4 {}
C {devices/code_shown.sym} 0 0 0 0 {name=bench only_toplevel=false value="
.param MC_MM_SWITCH=CACE\{mc\} MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include CACE\{templates\}/corner_CACE\{corner\}.spice
.option seed=CACE\{seed\} gmin=1e-17
.temp CACE\{temperature\}
.param vdd=CACE\{vdd\}
.include CACE\{DUT_path\}
.include CACE\{root\}/benches/noise_static.spice
.control
echo $&static_noise_uv $&static_error_pct $&top_switch_ohm $&bottom_switch_ohm $&write_cap_ff > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
