// Micropipeline control chain
//
// Sutherland's two-phase micropipeline control (Asynchronous Processors, section 3.5), eight stages:
// c[i] = C(c[i-1], !(c[i+1] | rst)), with c[0] = rin and c[9] = aout.
module async_top (
    input  wire rst,   // high: the chain empties to all stages low; rin and aout must be low
    input  wire rin,   // request from the sender
    output wire ain,   // acknowledge to the sender
    output wire rout,  // request to the receiver
    input  wire aout   // acknowledge from the receiver
);
    wire [9:0] c;      // c[0] = rin, c[1..8] the stages, c[9] = aout
    wire [8:1] ab;     // acknowledge of stage i, inverted and reset: !(c[i+1] | rst)

    // Reset through the acknowledge: a kit NOR2 in place of the inverter. With rst high and rin low every
    // B input is low, so the stages fall one after another; the row cells have no reset pin of their own.

    assign c[0] = rin;
    assign c[9] = aout;
    assign ain  = c[1];
    assign rout = c[8];

    // Stage 1: drives the port ain beside stage 2, so it is the 2x cell
    async_c2_2     u_c1  (.A(c[0]), .B(ab[1]), .Q(c[1]));
    sg13g2_nor2_1  u_ab1 (.A(c[2]), .B(rst),   .Y(ab[1]));

    // Stages 2 to 7
    genvar i;
    generate
        for (i = 2; i <= 7; i = i + 1) begin : stage
            async_c2_1    u_c  (.A(c[i-1]), .B(ab[i]), .Q(c[i]));
            sg13g2_nor2_1 u_ab (.A(c[i+1]), .B(rst),   .Y(ab[i]));
        end
    endgenerate

    // Stage 8: drives the port rout beside stage 7's acknowledge, so it is the 2x cell
    async_c2_2     u_c8  (.A(c[7]), .B(ab[8]), .Q(c[8]));
    sg13g2_nor2_1  u_ab8 (.A(c[9]), .B(rst),   .Y(ab[8]));
endmodule
