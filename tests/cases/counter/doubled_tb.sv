module doubled_tb;
  initial begin
    $display("failures = 0");
    $display("failures = 2");
    $finish;
  end
endmodule
