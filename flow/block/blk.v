// A small double-data-rate datapath that uses every row cell of the library beside ordinary
// kit logic (synthesised by yosys onto sky130_fd_sc_hd cells).
//  - ten double-edge stages (proposed_1 -> inverter -> Hossain -> proposed_2 -> Blair -> Khan
//    -> Pedram -> C-element -> NAND -> balanced NAND -> balanced C-element) move one bit per
//    clock edge; the input is scrambled with the last stage under `mix`;
//  - two timing monitors (double-height cells, drive 1 and 2) follow as the last two stages;
//    their ERR flags are ORed to `err`;
//  - a kit posedge register pipeline counts the cycles where the first and last stage differ.
// The own cells are instantiated by name (DONT_USE_CELLS keeps synthesis from using them
// anywhere else).
module blk (
    input  wire       clk,
    input  wire       rst,
    input  wire       din,
    input  wire       mix,
    output wire       dout,
    output wire       err,
    output reg  [3:0] diffs
);
    wire s0, s0b, s1, s2, s3, s4, s5, s6, s7, s8, s9;
    wire d0 = din ^ (mix & s9);
    rudet_sc__detff_proposed_1 u_s0  (.D(d0),  .CLK(clk), .Q(s0));
    rudet_sc__inv_1            u_inv (.A(s0),  .Y(s0b));
    rudet_sc__detff_hossain_1  u_s1  (.D(s0b), .CLK(clk), .Q(s1));
    rudet_sc__detff_proposed_2 u_s2  (.D(s1 ^ din), .CLK(clk), .Q(s2));
    rudet_sc__detff_blair_1    u_s3  (.D(s2),  .CLK(clk), .Q(s3));
    rudet_sc__detff_khan_1     u_s4  (.D(s3 ^ mix), .CLK(clk), .Q(s4));
    rudet_sc__detff_pedram_1   u_s5  (.D(s4),  .CLK(clk), .Q(s5));
    rudet_sc__detff_celement_1 u_s6  (.D(s5),  .CLK(clk), .Q(s6));
    rudet_sc__detff_nand_1     u_s7  (.D(s6 ^ din), .CLK(clk), .Q(s7));
    rudet_sc__detff_nand_balanced_1     u_s8 (.D(s7), .CLK(clk), .Q(s8));
    rudet_sc__detff_celement_balanced_1 u_s9 (.D(s8 ^ mix), .CLK(clk), .Q(s9));
    wire s10, s11, e10, e11;
    rudet_sc__detff_monitor_1 u_m1 (.D(s9),  .CLK(clk), .Q(s10), .ERR(e10));
    rudet_sc__detff_monitor_2 u_m2 (.D(s10 ^ din), .CLK(clk), .Q(s11), .ERR(e11));
    assign dout = s11;
    assign err = e10 | e11;

    reg a, b;
    always @(posedge clk) begin
        a <= s0;
        b <= s9;
        if (rst) diffs <= 4'd0;
        else if (a != b) diffs <= diffs + 4'd1;
    end
endmodule
