* stand-in controller path from CLK and DEC to D as kit cells, timed in ngspice and OpenSTA for the bound in flow/lakelight_controller.sdc
.subckt decision_path VDD VSS CLK RST_N DEC D
xinput CLK VSS VSS VDD VDD clk_input sky130_fd_sc_hd__clkbuf_1
xtree clk_input VSS VSS VDD VDD clk_leaf sky130_fd_sc_hd__clkbuf_4
xflop clk_leaf DEC RST_N VSS VSS VDD VDD fire sky130_fd_sc_hd__dfrtn_1
xoutput fire VSS VSS VDD VDD D sky130_fd_sc_hd__buf_2
cleaf clk_leaf VSS 10f
cwire D VSS 20f
.ends
