module tiny(a, q_0, q_1, clk);
  input a;
  wire a;
  output q_0;
  wire q_0;
  output q_1;
  wire q_1;
  input clk;
  wire clk;
  wire \inner.n ;
  sg13g2_inv_1 _1_ (
    .A(a),
    .Y(\inner.n )
  );
  sg13g2_dfrbpq_1 _2_ (
    .RESET_B(a),
    .D(\inner.n ),
    .CLK(clk),
    .Q(q_1)
  );
  sg13g2_buf_1 _3_ (
    .A(q_1),
    .X(q_0)
  );
endmodule
