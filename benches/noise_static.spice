* sca_cell kT/C noise, the static case alone
.include $ROOT/benches/noise.spice
.param events=0
