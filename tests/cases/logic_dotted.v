module dotted (a, y, z);
  input a;
  output y;
  output z;
  wire \stage.mid ;
  sg13g2_buf_1 \stage.first$_BUF_  (.A(a), .X(\stage.mid ));
  sg13g2_buf_1 \stage.second$_BUF_  (.A(\stage.mid ), .X(y));
  sg13g2_buf_1 \plain[0]$_BUF_  (.A(a), .X(z));
endmodule
