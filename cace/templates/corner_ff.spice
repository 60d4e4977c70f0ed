* ff transistors, low resistors and capacitors
.include $PDK_ROOT/$PDK/libs.tech/combined/continuous/parameters_fet_ff.spice
.include $PDK_ROOT/$PDK/libs.tech/combined/continuous/parameters_res_low.spice
.include $PDK_ROOT/$PDK/libs.tech/combined/continuous/parameters_cap_low.spice
.include $PDK_ROOT/$PDK/libs.tech/combined/continuous/models_global.spice
.include $PDK_ROOT/$PDK/libs.tech/combined/continuous/models_fet.spice
.include $PDK_ROOT/$PDK/libs.tech/combined/continuous/models_bjt.spice
.include $PDK_ROOT/$PDK/libs.tech/combined/continuous/models_diodes.spice
.include $PDK_ROOT/$PDK/libs.tech/combined/continuous/models_resistors.spice
.include $PDK_ROOT/$PDK/libs.tech/combined/continuous/models_capacitors.spice
.include $PDK_ROOT/$PDK/libs.tech/combined/corners/ff.spice
.include $PDK_ROOT/$PDK/libs.tech/combined/corners/ff/specialized_cells.spice
.include $PDK_ROOT/$PDK/libs.tech/combined/rescap/res_low__cap_low.spice
.include $PDK_ROOT/$PDK/libs.tech/combined/rescap/res_low__cap_low__lin.spice
