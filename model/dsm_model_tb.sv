// Testbench that runs the channel model from a parameter file and records one code a clock.
`timescale 1ns/1ps

module dsm_model_tb;

  localparam real CLOCK_HZ  = 6.4e6;
  localparam real PERIOD_NS = 1.0e9 / CLOCK_HZ;
  localparam real PI        = 3.14159265358979323846;

  logic       clk = 1'b0;
  logic       rst = 1'b1;
  real        u   = 0.0;
  logic [6:0] q, sel;

  dsm_model #(.CLOCK_HZ(CLOCK_HZ)) loop (.clk(clk), .rst(rst), .u(u), .q(q), .sel(sel));

  always #(PERIOD_NS / 2.0) clk = ~clk;

  // OPTIONS
  string params_path, record_path, feedback_path;
  int    seed         = 1;
  int    reset_clocks = 4;
  int    settle       = 0;
  int    count        = 16384;
  int    tone_bin     = 53;
  int    tone_length  = 0;      // coherent record length, count when 0
  real   tone_dbfs    = -6.020599913279624;  // half of full scale
  real   dc_v         = 0.0;
  bit    dc_input     = 1'b0;
  real   amplitude_v;

  // PARAMETER FILE
  // One "key = value" a line, '#' starts a comment.
  task automatic read_parameters(string path);
    int    fd, number, equals, fields;
    string line, key, value_text, extra;
    real   value;

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "%s: cannot open", path);
    number = 0;
    while ($fgets(line, fd)) begin
      number++;
      equals = 0;
      for (int i = 0; i < line.len(); i++) begin
        if (line[i] == "#") begin
          if (i == 0) line = "";
          else        line = line.substr(0, i - 1);
          break;
        end
        if (line[i] == "=") begin
          line[i] = " ";
          equals++;
        end
      end
      key = "";
      value_text = "";
      fields = $sscanf(line, "%s %s %s", key, value_text, extra);
      if (fields <= 0 && equals == 0) continue;
      if (fields != 2 || equals != 1) $fatal(1, "%s:%0d: expected 'key = value'", path, number);
      if ($sscanf(value_text, "%f%s", value, extra) != 1 || !numeric(value_text))
        $fatal(1, "%s:%0d: %s is not a number", path, number, value_text);
      if (loop.parameter_given(key)) $fatal(1, "%s:%0d: %s is given twice", path, number, key);
      // Keys of later extractions are let through, because a misspelt key still leaves its own key missing.
      if (!loop.set_parameter(key, value)) $display("warning: %s:%0d: unknown key %s is ignored", path, number, key);
    end
    $fclose(fd);
    key = loop.missing_parameter();
    if (key != "") $fatal(1, "%s: no value for %s", path, key);
    key = loop.bad_parameter();
    if (key != "") $fatal(1, "%s: %s is out of range", path, key);
  endtask

  function automatic bit numeric(string text);
    for (int i = 0; i < text.len(); i++)
      if (!((text[i] >= "0" && text[i] <= "9") || text[i] == "." || text[i] == "e" || text[i] == "E"
            || text[i] == "+" || text[i] == "-")) return 1'b0;
    return 1'b1;
  endfunction

  // IMPAIRMENT SWITCHES
  // +ideal turns every impairment off, then +on_NAME and +off_NAME set single ones.
  function automatic bit switched(string name, bit ideal);
    if ($test$plusargs({"off_", name})) return 1'b0;
    if ($test$plusargs({"on_", name}))  return 1'b1;
    return !ideal;
  endfunction

  task automatic set_switches();
    bit ideal;
    ideal = $test$plusargs("ideal");
    loop.ratios_on    = switched("ratios", ideal);
    loop.leak_on      = switched("leak", ideal);
    loop.settling_on  = switched("settling", ideal);
    loop.summer_on    = switched("summer", ideal);
    loop.offsets_on   = switched("offsets", ideal);
    loop.mismatch_on  = switched("mismatch", ideal);
    loop.ktc_on       = switched("ktc", ideal);
    loop.ota_noise_on = switched("ota_noise", ideal);
    loop.use_dwa      = !$test$plusargs("thermometer");
  endtask

  // STIMULUS
  // Clock n of the counted window sees phase zero of the tone at n = 0.
  function automatic real stimulus(int clock);
    if (dc_input) return dc_v;
    return amplitude_v * $sin(2.0 * PI * tone_bin * (clock - settle) / tone_length);
  endfunction

  // RUN
  initial begin
    int fd, feedback_fd;

    if (!$value$plusargs("params=%s", params_path)) $fatal(1, "no +params=FILE");
    if (!$value$plusargs("record=%s", record_path)) $fatal(1, "no +record=FILE");
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("reset=%d", reset_clocks));
    void'($value$plusargs("settle=%d", settle));
    void'($value$plusargs("count=%d", count));
    void'($value$plusargs("tone_bin=%d", tone_bin));
    void'($value$plusargs("tone_length=%d", tone_length));
    void'($value$plusargs("tone_dbfs=%f", tone_dbfs));
    dc_input = $value$plusargs("dc=%f", dc_v);
    if (tone_length == 0) tone_length = count;
    if (reset_clocks < 1 || settle < 0 || count < 1 || tone_length < 1) $fatal(1, "bad clock counts");

    read_parameters(params_path);
    set_switches();
    loop.prepare(seed);
    amplitude_v = loop.vref_v * $pow(10.0, tone_dbfs / 20.0);

    fd = $fopen(record_path, "w");
    if (fd == 0) $fatal(1, "%s: cannot write", record_path);
    feedback_fd = 0;
    if ($value$plusargs("feedback=%s", feedback_path)) begin
      feedback_fd = $fopen(feedback_path, "w");
      if (feedback_fd == 0) $fatal(1, "%s: cannot write", feedback_path);
    end

    // Reset is released early in phase 1, so the first decision is taken on empty integrators.
    u = stimulus(0);
    repeat (reset_clocks) @(posedge clk);
    #1 rst = 1'b0;

    // The record is written just after the integrators have taken v, and u moves with it.
    for (int n = 0; n < settle + count; n++) begin
      @(posedge clk);
      #1;
      $fdisplay(fd, "%0d", $countones(q));
      if (feedback_fd != 0) $fdisplay(feedback_fd, "%.12f", loop.v / loop.vref_v);
      u = stimulus(n + 1);
    end

    $fclose(fd);
    if (feedback_fd != 0) $fclose(feedback_fd);
    $display("clocks = %0d", settle + count);
    $finish;
  end

endmodule
