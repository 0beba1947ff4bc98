// Unterminated module
module broken;
  initial $display("failures = 0");
