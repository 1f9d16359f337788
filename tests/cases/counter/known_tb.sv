module known_tb;
  initial begin
    $display("gray 00000011 blank 0, expected 00000010 blank 0 (code 3)");
    $display("failures = 3");
    $finish;
  end
endmodule
