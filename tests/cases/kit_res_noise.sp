Thermal noise of the kit's res_high_po
.param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.temp 105

* resistor alone, fed by a noiseless current
idrive 0 top dc 10u ac 1
xres top 0 0 sky130_fd_pr__res_high_po w=1.41 l=7

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc idrive 10u 10u 1u
wrdata kit_res_dc.txt v(top)
noise v(top) idrive lin 3 1e5 1e7
setplot noise1
wrdata kit_res_noise.txt onoise_spectrum
.endc
.end
