  integer checks, errors;
  realtime edge_time, changed;

  always @(q) changed = $realtime;

  task expect_q(input value, input [8*48-1:0] what);
    begin
      checks = checks + 1;
      if (q !== value) begin
        errors = errors + 1;
        $display("FAIL %0s: Q is %b at %0.3f ns, not %b", what, q, $realtime, value);
      end
    end
  endtask
