* hot
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_ff.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/corners/ff.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/corners/ff/specialized_cells.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/rescap/res_low__cap_low.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/rescap/res_low__cap_low__lin.spice
.option seed=1 
.temp 125
.param vdd=1.89
.include cells.spice
