module dwa_reset;
  timeunit 1ns;
  timeprecision 1ps;

  localparam realtime PERIOD = 156.25ns;

  logic clk = 1'b0;
  logic rst = 1'b0;
  logic [6:0] q = 7'b0000111;
  logic [6:0] sel;
  logic [6:0] unknown = '0;            // sel bits seen as x or z since the release

  dwa dut (.clk, .rst, .q, .sel);

  function automatic logic [6:0] thermometer(int code);
    return 7'((1 << code) - 1);
  endfunction

  task automatic look();
    for (int k = 0; k < 7; k++)
      if (sel[k] !== 1'b0 && sel[k] !== 1'b1) unknown[k] = 1'b1;
  endtask

  initial begin
    // POWER-UP STATE
    // The pointer starts unknown, so sel is unknown before the first reset.
    #(PERIOD * 0.3);
    $display("dwa_reset: sel %b before reset", sel);

    // RESET WITH THE CLOCK STOPPED
    rst = 1'b1;
    #10ns;
    rst = 1'b0;
    #10ns;
    look();

    // CLOCKS AFTER THE RELEASE
    // Every code is applied once, with q changing in phase 2 as the comparators do.
    for (int code = 0; code <= 7; code++) begin
      #(PERIOD / 2) clk = 1'b1;
      look();
      #(PERIOD / 2) clk = 1'b0;
      look();
      #5ns q = thermometer(code);
      #1ns look();
    end

    // RESET WITH THE CLOCK RUNNING
    fork
      repeat (16) #(PERIOD / 2) clk = ~clk;
      begin
        #(PERIOD * 2.2) rst = 1'b1;
        #(PERIOD * 1.5) rst = 1'b0;
        repeat (8) #(PERIOD / 4) look();
      end
    join

    $display("dwa_reset: unknown sel bits %b", unknown);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end
endmodule
