// Pass and fail tally shared by the testbenches, and the step to the next falling edge.
int    passed = 0, failed = 0, errors = 0;
string test_name;

task automatic begin_test(string name);
  test_name = name;
  errors = 0;
endtask

task automatic expect_true(bit condition, string detail);
  if (!condition) begin
    if (errors < 5) $display("  %s: %s (at %0t)", test_name, detail, $time);
    errors++;
  end
endtask

task automatic end_test();
  if (errors == 0) begin
    passed++;
    $display("PASS %s", test_name);
  end else begin
    failed++;
    $display("FAIL %s: %0d errors", test_name, errors);
  end
endtask

task automatic tick(int count = 1);
  repeat (count) @(negedge refclk);
  #1;
endtask
