// CHECKER
// Watches the ports of one dwa instance and keeps its own pointer. Compile with -s to pick the top
// when it sits in another bench.
module dwa_checker (
  input logic       clk,
  input logic       rst,
  input logic [6:0] q,
  input logic [6:0] sel
);
  timeunit 1ns;
  timeprecision 1ps;

  localparam int UNITS = 7;
  localparam realtime SETTLE = 20ns;   // comparator-to-DAC budget
  localparam int REPORTED = 10;        // failures printed in full

  int failures;
  int checks;
  int wraps;
  int pointer;                         // where the next selection starts
  bit wrapped;                         // the last advance passed unit 6
  int uses [UNITS];
  realtime last_cause;                 // latest clock fall or change of q

  function automatic int ones(logic [6:0] bits);
    int count = 0;
    for (int k = 0; k < UNITS; k++) count += (bits[k] === 1'b1);
    return count;
  endfunction

  function automatic bit contiguous(logic [6:0] bits);
    int rises = 0;
    for (int k = 0; k < UNITS; k++) rises += (bits[k] && !bits[(k + UNITS - 1) % UNITS]);
    return rises <= 1;
  endfunction

  function automatic int first_unit(logic [6:0] bits);
    for (int k = 0; k < UNITS; k++)
      if (bits[k] && !bits[(k + UNITS - 1) % UNITS]) return k;
    return -1;
  endfunction

  task automatic fail(string what);
    failures++;
    if (failures <= REPORTED)
      $display("dwa_checker: %.3f ns: %s (q %b, sel %b, pointer %0d)", $realtime, what, q, sel, pointer);
  endtask

  task automatic clear();
    pointer = 0;
    wrapped = 0;
    foreach (uses[k]) uses[k] = 0;
  endtask

  initial begin
    failures = 0;
    checks = 0;
    wraps = 0;
    last_cause = 0;
    clear();
  end

  // REFERENCE POINTER
  always @(posedge rst) clear();

  // The units in use are counted as the period ends, once for every advance of the pointer.
  always @(negedge clk) begin
    int least, most;
    last_cause = $realtime;
    if (!rst && !$isunknown(q)) begin
      least = uses[0] + sel[0];
      most = least;
      for (int k = 0; k < UNITS; k++) begin
        uses[k] += sel[k];
        least = (uses[k] < least) ? uses[k] : least;
        most = (uses[k] > most) ? uses[k] : most;
      end
      if (most - least > 1) fail($sformatf("unit use out of balance, %0d to %0d", least, most));

      wrapped = (pointer + ones(q)) >= UNITS;
      wraps += wrapped;
      pointer = (pointer + ones(q)) % UNITS;
    end
  end

  always @(q) last_cause = $realtime;

  // SELECTION AT THE END OF PHASE 2
  always @(posedge clk) begin
    int code;
    if (!$isunknown(q)) begin
      code = ones(q);
      checks++;

      if ($isunknown(sel)) fail("unknown select");
      if (ones(sel) != code) fail("number of selected units differs from the code");
      if (!contiguous(sel)) fail("selected units not contiguous in rotation");

      if (code > 0 && code < UNITS && first_unit(sel) != pointer) begin
        if (wrapped) fail("selection after a wrap starts at the wrong unit");
        else         fail("selection starts at the wrong unit");
      end
    end
  end

  // HOLD AND SETTLING
  // sel may move only after a clock fall or a change of q, and only within the settling budget.
  always @(sel) begin
    if (!rst && $realtime > 0) begin
      if (clk === 1'b1) fail("select moved in phase 1");
      else if ($realtime - last_cause > SETTLE) fail("select moved after settling");
    end
  end

  task automatic report();
    if (checks == 0) fail("no selection was checked");
    $display("dwa_checker: %0d checks, %0d wraps", checks, wraps);
    $display("failures = %0d", failures);
  endtask
endmodule


// TESTBENCH
module dwa_check;
  timeunit 1ns;
  timeprecision 1ps;

  localparam realtime PERIOD = 156.25ns;
  localparam int RANDOM_CLOCKS = 20000;
  localparam int CODE_RUNS = 400;

  logic clk = 1'b0;
  logic rst;
  logic [6:0] q;
  logic [6:0] sel;
  integer seed = 7;
  int code;

  dwa dut (.clk, .rst, .q, .sel);
  dwa_checker monitor (.clk, .rst, .q, .sel);

  always #(PERIOD / 2) clk = ~clk;

  function automatic logic [6:0] thermometer(int code);
    return 7'((1 << code) - 1);
  endfunction

  // The comparators latch 1 to 11 ns after the clock falls.
  task automatic decide(int code);
    @(negedge clk);
    #(1ns + 1ns * ($unsigned($random(seed)) % 11));
    q = thermometer(code);
  endtask

  initial begin
    rst = 1'b1;
    q = '0;
    #(PERIOD * 2.3);
    rst = 1'b0;

    // EVERY CODE, EVERY POINTER
    for (int code = 0; code <= 7; code++)
      repeat (14) decide(code);

    // EVERY PAIR OF CODES
    for (int first = 0; first <= 7; first++)
      for (int second = 0; second <= 7; second++) begin
        decide(first);
        decide(second);
      end

    // RANDOM CODES
    repeat (RANDOM_CLOCKS) decide($unsigned($random(seed)) % 8);

    // RUNS OF ONE CODE
    repeat (CODE_RUNS) begin
      code = $unsigned($random(seed)) % 8;
      repeat (1 + $unsigned($random(seed)) % 20) decide(code);
    end

    // RESET IN THE MIDDLE OF A RUN
    // Asserted in phase 1 and in phase 2, to clear the pointer from both halves of the period.
    for (int trial = 0; trial < 4; trial++) begin
      repeat (5 + trial) decide($unsigned($random(seed)) % 8);
      #(PERIOD * (0.2 + 0.45 * (trial % 2)));
      rst = 1'b1;
      #(PERIOD * 0.9);
      rst = 1'b0;
      repeat (30) decide($unsigned($random(seed)) % 8);
    end

    @(posedge clk);
    #1ns;
    monitor.report();
    $finish;
  end
endmodule
