* Bench drivers and loads of the GUNDAR pins, on the bench's own VIO supply

* inputs through kit buffers
xbuf_clk clk_src 0 0 VIO VIO CLK sky130_fd_sc_hd__buf_2
xbuf_rst_n rst_n_src 0 0 VIO VIO RST_N sky130_fd_sc_hd__buf_2
xbuf_wake wake_src 0 0 VIO VIO WAKE sky130_fd_sc_hd__buf_2
xbuf_ce ce_src 0 0 VIO VIO CE sky130_fd_sc_hd__buf_2
xbuf_we we_src 0 0 VIO VIO WE sky130_fd_sc_hd__buf_2
xbuf_a0 a0_src 0 0 VIO VIO A0 sky130_fd_sc_hd__buf_2
xbuf_a1 a1_src 0 0 VIO VIO A1 sky130_fd_sc_hd__buf_2
xbuf_a2 a2_src 0 0 VIO VIO A2 sky130_fd_sc_hd__buf_2
xbuf_a3 a3_src 0 0 VIO VIO A3 sky130_fd_sc_hd__buf_2
xbuf_a4 a4_src 0 0 VIO VIO A4 sky130_fd_sc_hd__buf_2
xbuf_a5 a5_src 0 0 VIO VIO A5 sky130_fd_sc_hd__buf_2
xbuf_d0 d0_src 0 0 VIO VIO D0 sky130_fd_sc_hd__buf_2
xbuf_d1 d1_src 0 0 VIO VIO D1 sky130_fd_sc_hd__buf_2
xbuf_d2 d2_src 0 0 VIO VIO D2 sky130_fd_sc_hd__buf_2
xbuf_d3 d3_src 0 0 VIO VIO D3 sky130_fd_sc_hd__buf_2

* outputs into a kit inverter and 10 fF
xload_q0 Q0 0 0 VIO VIO q0_load sky130_fd_sc_hd__inv_2
xload_q1 Q1 0 0 VIO VIO q1_load sky130_fd_sc_hd__inv_2
xload_q2 Q2 0 0 VIO VIO q2_load sky130_fd_sc_hd__inv_2
xload_q3 Q3 0 0 VIO VIO q3_load sky130_fd_sc_hd__inv_2
xload_ready READY 0 0 VIO VIO ready_load sky130_fd_sc_hd__inv_2
Cq0 Q0 0 10f
Cq1 Q1 0 10f
Cq2 Q2 0 10f
Cq3 Q3 0 10f
Cready READY 0 10f

* macro
xdut VDD VRET 0 CLK RST_N WAKE CE WE A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 Q0 Q1 Q2 Q3 READY gundar
