module garbled_tb;
  initial begin
    $display("failures = x");
    $finish;
  end
endmodule
