# load leaves beside clk_fs, so its register can sit on the clock root
set_io_pin_constraint -region left:* -group -order -pin_names {reset_n clk_fs load}
