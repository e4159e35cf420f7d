* cold
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/corners/ss.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/corners/ss/specialized_cells.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/rescap/res_high__cap_high.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/rescap/res_high__cap_high__lin.spice
.option seed=1 
.temp -40
.param vdd=1.71
