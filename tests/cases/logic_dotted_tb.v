`timescale 1ps/1ps
module dotted_tb;
  reg a = 1'b0;
  wire y, z;
  realtime rose;
  dotted dut (.a, .y, .z);
  initial begin
    string sdf;
    if ($value$plusargs("sdf=%s", sdf)) begin
      $display("annotating %s", sdf);
      $sdf_annotate(sdf, dut);
    end
    #1000 a = 1'b1;
    rose = $realtime;
    #2000;
    $finish(0);
  end
  always @(posedge y) $display("y_ps = %0d", $rtoi($realtime - rose));
  always @(posedge z) $display("z_ps = %0d", $rtoi($realtime - rose));
endmodule
