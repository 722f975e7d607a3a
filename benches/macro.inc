* MACRO
xdut vdd_n vdd_io 0 syn_tail syn_in syn_ref ibias_leak out azune

* OUTPUT LOAD
xload out 0 0 vdd_io vdd_io load_y sky130_fd_sc_hd__inv_1
cwire out 0 10f
