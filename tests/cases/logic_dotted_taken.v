module dotted (a, y);
  input a;
  output y;
  wire \stage.mid ;
  wire stage_mid;
  sg13g2_buf_1 \stage.first$_BUF_  (.A(a), .X(\stage.mid ));
  sg13g2_buf_1 second (.A(\stage.mid ), .X(y));
endmodule
