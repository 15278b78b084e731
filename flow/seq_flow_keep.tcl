# The clock drivers and delay cells are placed by hand in the RTL, so the
# flow's buffer removal must leave them where they are
set_dont_touch [get_cells {timer_drive phase_drive timer_release_drive phase_release_drive req_delay we_delay reset_delay_first reset_delay_second}]

# The two reset buffers drive their flops directly
set_dont_touch [get_nets {timer_released phase_released}]
