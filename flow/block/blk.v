// A small double-data-rate datapath that uses every row cell of the library beside ordinary
// kit logic (synthesised by yosys onto sky130_fd_sc_hd cells).
//  - three double-edge stages (proposed_1 -> inverter -> Hossain -> proposed_2) move one bit
//    per clock edge; the input is scrambled with the last stage under `mix`;
//  - a kit posedge register pipeline counts the cycles where the first and last stage differ.
// The own cells are instantiated by name (DONT_USE_CELLS keeps synthesis from using them
// anywhere else).
module blk (
    input  wire       clk,
    input  wire       rst,
    input  wire       din,
    input  wire       mix,
    output wire       dout,
    output reg  [3:0] diffs
);
    wire s0, s0b, s1, s2;
    wire d0 = din ^ (mix & s2);
    rudet_sc__detff_proposed_1 u_s0  (.D(d0),  .CLK(clk), .Q(s0));
    rudet_sc__inv_1            u_inv (.A(s0),  .Y(s0b));
    rudet_sc__detff_hossain_1  u_s1  (.D(s0b), .CLK(clk), .Q(s1));
    rudet_sc__detff_proposed_2 u_s2  (.D(s1 ^ din), .CLK(clk), .Q(s2));
    assign dout = s2;

    reg a, b;
    always @(posedge clk) begin
        a <= s0;
        b <= s2;
        if (rst) diffs <= 4'd0;
        else if (a != b) diffs <= diffs + 4'd1;
    end
endmodule
