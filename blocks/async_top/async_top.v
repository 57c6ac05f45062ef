// Micropipeline control chain

// Sutherland's two-phase micropipeline control, eight stages c[i] = C(c[i-1], !c[i+1]), between two senders
// and two receivers. Cells: 8 async_c2n_1, 8 async_c2r_1, 1 async_c2_1, 1 async_c2_2, and no kit gate.
//
// Reset with rst_n low while the environment holds rin_a, rin_b, aout_a and aout_b high. In the empty state
// the two inputs of every stage differ and the stage holds, so no stage reaches a defined level from power-up
// by its inputs alone and each needs a forcing input. The library has no cell that both inverts and resets.
// Each stage is therefore an async_c2n_1, whose B_N input is the stage's inversion, and each acknowledge runs
// through an async_c2r_1 with both data inputs on c[i+1], which passes c[i+1] (C(x, x) = x) while rst_n is
// high and gives 0 while rst_n is low. With every acknowledge at 0 each stage follows its request, and the
// stages rise in turn from stage 1 to stage 8. The chain is empty with every stage high (ain = rout = 1).
// After the release each gate rises to c[i+1] = 1 one C-element delay later, and every stage holds.
//
// The joins need no reset, because their two inputs are held equal during reset. The cost of a handshake
// path without kit gates is the acknowledge delay: each acknowledge passes a C-element (about 120 to 150 ps
// at typ) where a kit NOR2 would have been faster.
module async_top (
    input  wire rst_n,   // low: every stage rises to 1; rin_a, rin_b, aout_a and aout_b must be high
    input  wire rin_a,   // request from sender a
    input  wire rin_b,   // request from sender b
    output wire ain,     // acknowledge to both senders
    output wire rout,    // request to both receivers
    input  wire aout_a,  // acknowledge from receiver a
    input  wire aout_b   // acknowledge from receiver b
);
    wire [9:0] c;        // c[0] the sender join, c[1..8] the stages, c[9] the receiver join
    wire [8:1] ack;      // acknowledge of stage i: c[i+1], forced to 0 by reset

    assign ain  = c[1];
    assign rout = c[8];

    // Join the senders
    async_c2_1  u_sender_join   (.A(rin_a), .B(rin_b), .Q(c[0]));

    // Join the receivers: drives both inputs of stage 8's gate, so it is the 2x cell
    async_c2_2  u_receiver_join (.A(aout_a), .B(aout_b), .Q(c[9]));

    // Stage 1
    async_c2n_1 u_c1   (.A(c[0]), .B_N(ack[1]), .Q(c[1]));
    async_c2r_1 u_ack1 (.A(c[2]), .B(c[2]), .RESET_B(rst_n), .Q(ack[1]));

    // Stages 2 to 7
    genvar i;
    generate
        for (i = 2; i <= 7; i = i + 1) begin : stage
            async_c2n_1 u_c   (.A(c[i-1]), .B_N(ack[i]), .Q(c[i]));
            async_c2r_1 u_ack (.A(c[i+1]), .B(c[i+1]), .RESET_B(rst_n), .Q(ack[i]));
        end
    endgenerate

    // Stage 8
    async_c2n_1 u_c8   (.A(c[7]), .B_N(ack[8]), .Q(c[8]));
    async_c2r_1 u_ack8 (.A(c[9]), .B(c[9]), .RESET_B(rst_n), .Q(ack[8]));
endmodule
