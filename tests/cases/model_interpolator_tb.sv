// Decodes mixer words read from +words=FILE ("wi si sq" in hex, or "step" and two words)

module model_interpolator_tb;
  initial begin
    string path, kind;
    int fd, count;
    logic [15:0] w0, w1;
    logic si0, sq0, si1, sq1;

    if (!$value$plusargs("words=%s", path)) $fatal(1, "+words=FILE is required");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot open %s", path);
    while ($fscanf(fd, "%s", kind) == 1) begin
      if (kind == "code") begin
        count = $fscanf(fd, "%h %h %h", w0, si0, sq0);
        $display("code %0d", Interpolator::code(w0, si0, sq0));
      end else begin
        count = $fscanf(fd, "%h %h %h %h %h %h", w0, si0, sq0, w1, si1, sq1);
        $display("step %0d", Interpolator::sign_rule(w0, si0, sq0, w1, si1, sq1));
      end
    end
    $finish;
  end
endmodule
