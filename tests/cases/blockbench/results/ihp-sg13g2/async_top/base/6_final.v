module async_top (ain,
    aout,
    rin,
    rout,
    rst);
 output ain;
 input aout;
 input rin;
 output rout;
 input rst;

 wire \ab[1] ;
 wire net1;
 wire net2;
 wire net4;

 // the input buffers
 sg13g2_buf_1 input1 (.A(aout),
    .X(net1));
 sg13g2_buf_1 input2 (.A(rin),
    .X(net2));
 sg13g2_nor2_1 u_ab1 (.A(net1),
    .B(rst),
    .Y(\ab[1] ));
 async_c2_1 \stage[2].u_c  (.A(net2),
    .B(\ab[1] ),
    .Q(net4));
 async_c2_2 u_c1 (.A(net4),
    .B(\ab[1] ),
    .Q(rout));
 sg13g2_fill_1 FILLER_0_0 ();
 assign ain = net4;
endmodule
