kit res_xhigh_po alone, 10 Mohm geometry

* resistor and capacitor models of the tt section without the slow fet models
.param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice

.temp 27
vbias bias 0 dc 1.65
xrange node bias 0 sky130_fd_pr__res_xhigh_po w=0.69 l=3172.8
isource 0 node dc 0 ac 1
.options sparse
