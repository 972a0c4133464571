* controller path with its output held back by ten kit delay cells, so D arrives about 3 ns after CLK falls at ff
.subckt decision_path VDD VSS CLK RST_N DEC D
xinput CLK VSS VSS VDD VDD clk_input sky130_fd_sc_hd__clkbuf_1
xtree clk_input VSS VSS VDD VDD clk_leaf sky130_fd_sc_hd__clkbuf_4
xflop clk_leaf DEC RST_N VSS VSS VDD VDD fire sky130_fd_sc_hd__dfrtn_1
xdelay1 fire VSS VSS VDD VDD late1 sky130_fd_sc_hd__dlygate4sd3_1
xdelay2 late1 VSS VSS VDD VDD late2 sky130_fd_sc_hd__dlygate4sd3_1
xdelay3 late2 VSS VSS VDD VDD late3 sky130_fd_sc_hd__dlygate4sd3_1
xdelay4 late3 VSS VSS VDD VDD late4 sky130_fd_sc_hd__dlygate4sd3_1
xdelay5 late4 VSS VSS VDD VDD late5 sky130_fd_sc_hd__dlygate4sd3_1
xdelay6 late5 VSS VSS VDD VDD late6 sky130_fd_sc_hd__dlygate4sd3_1
xdelay7 late6 VSS VSS VDD VDD late7 sky130_fd_sc_hd__dlygate4sd3_1
xdelay8 late7 VSS VSS VDD VDD late8 sky130_fd_sc_hd__dlygate4sd3_1
xdelay9 late8 VSS VSS VDD VDD late9 sky130_fd_sc_hd__dlygate4sd3_1
xdelay10 late9 VSS VSS VDD VDD late10 sky130_fd_sc_hd__dlygate4sd3_1
xoutput late10 VSS VSS VDD VDD D sky130_fd_sc_hd__buf_2
cleaf clk_leaf VSS 10f
cwire D VSS 20f
.ends
