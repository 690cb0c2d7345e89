# Slice pins

# Chain links at one height on both edges, so that sdo and cfg_out of one slice abut sdi and cfg_in of the next
place_pin -pin_name sdi -layer met3 -location {0 20.74} -pin_size {0.8 0.3} -force_to_die_boundary
place_pin -pin_name sdo -layer met3 -location {100 20.74} -pin_size {0.8 0.3} -force_to_die_boundary
place_pin -pin_name cfg_in -layer met3 -location {0 54.74} -pin_size {0.8 0.3} -force_to_die_boundary
place_pin -pin_name cfg_out -layer met3 -location {100 54.74} -pin_size {0.8 0.3} -force_to_die_boundary

# Channel side
set_io_pin_constraint -pin_names {hit trim[0] trim[1] trim[2] trim[3] calen} -region top:*

# Shared controls
set_io_pin_constraint -pin_names {clk rst_n expose latch shift cfg_clk update} -region bottom:*
