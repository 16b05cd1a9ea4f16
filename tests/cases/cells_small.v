/* a small netlist in the form OpenROAD writes */
module small (clk,
    rst_n,
    data,
    out);
 input clk;
 input rst_n;
 input [1:0] data;
 output [1:0] out;

 wire \u_core.held ;
 wire net3;
 wire one;

 sky130_fd_sc_hd__dfrtp_1 \held$_DFF_PN0_  (.CLK(clk),
    .D(data[1]),
    .RESET_B(rst_n),
    .Q(\u_core.held ));
 sky130_fd_sc_hd__nand2_1 _1_ (.A(\u_core.held ),
    .B(one),
    .Y(net3));
 sky130_fd_sc_hd__inv_1 output2 (.A(net3),
    .Y(out[0]));
 sky130_fd_sc_hd__conb_1 tie (.HI(one));
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();
 sky130_fd_sc_hd__fill_2 FILLER_0_1 ();
 sky130_fd_sc_hd__decap_3 FILLER_0_2 ();
 assign out[1] = \u_core.held ;
endmodule
