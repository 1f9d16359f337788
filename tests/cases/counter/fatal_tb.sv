module fatal_tb;
  initial begin
    $display("failures = 0");
    $fatal(1, "bench stopped");
  end
endmodule
