* The cells of bench access
* gundar_array, extracted by Magic
* sky130_fd_sc_hd__buf_2
* sky130_fd_sc_hd__inv_2
* gundar_seq
* gundar_power
* gundar_ctrl
* gundar_rowdec
* gundar_clcr
* gundar_column
* gundar_sense
