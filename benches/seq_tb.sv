// Wake-up sequencer testbench

`timescale 1ns / 1ps

module seq_tb;

  localparam realtime PERIOD = 244.140625;
  localparam realtime HALF = PERIOD / 2;
  localparam realtime QUARTER = PERIOD / 4;

  // Rising edges of clk after the release for cycle 0, cycle 2 and cycle 4
  localparam int FIRST_EDGE = 3;
  localparam int RELEASE_CYCLE = 2;
  localparam int READY_CYCLE = 4;
  localparam int RELEASE_EDGE = FIRST_EDGE + RELEASE_CYCLE;
  localparam int READY_EDGE = FIRST_EDGE + READY_CYCLE;

  logic clk = 1'b0;
  logic en = 1'b1;
  logic rst_n = 1'b1;
  wire  pd, rst, valid, gclk;

  seq dut (.clk(clk), .en(en), .rst_n(rst_n), .pd(pd), .rst(rst), .valid(valid), .gclk(gclk));

  always #(HALF) clk = ~clk;

  // Reference model
  wire awake = en & rst_n;
  int  edges = 0;
  bit  running = 1'b0;
  bit  forced = 1'b0;

  always @(posedge clk or negedge awake)
    if (!awake) begin
      edges <= 0;
      forced <= 1'b0;
    end else if (edges < 1000) begin
      edges <= edges + 1;
    end

  wire pd_model = !awake || forced;
  wire rst_model = !(awake && edges >= RELEASE_EDGE && !forced);
  wire valid_model = awake && edges >= READY_EDGE && !forced;

  // The clock gate ends a high phase that has started, so gclk follows
  // clk while the last rising edge found the gate open.
  logic gclk_model = 1'b0;

  always @(posedge clk) begin
    running = awake && edges + 1 >= FIRST_EDGE;
    gclk_model = running;
  end

  always @(negedge clk)
    gclk_model = 1'b0;

  // Counts
  int  failures = 0;
  bit  judging = 1'b0;
  bit  gclk_known = 1'b0;
  logic [3:0] unknown = 4'b0;
  string scenario = "power-on";

  task automatic fail(input string what);
    failures++;
    if (failures <= 40)
      $display("FAIL %0.1f ns, %s: %s", $realtime, scenario, what);
  endtask

  // Changes of each output between two samples
  int changes[8];
  logic [3:0] last;

  always @(pd) changes[0]++;
  always @(rst) changes[1]++;
  always @(valid) changes[2]++;
  always @(gclk) changes[3]++;
  always @(pd_model) changes[4]++;
  always @(rst_model) changes[5]++;
  always @(valid_model) changes[6]++;
  always @(gclk_model) changes[7]++;

  task automatic compare(input string name, input logic actual, input logic expected, input int index);
    if (actual === 1'bx || actual === 1'bz) begin
      if (!unknown[index])
        $display("FAIL %0.1f ns, %s: %s unknown after reset", $realtime, scenario, name);
      unknown[index] = 1'b1;
    end
    if (actual !== expected)
      fail($sformatf("%s is %b, model %b (edge %0d after release)", name, actual, expected, edges));
  endtask

  // An output may change as often as its model between two samples, and
  // once more where it leaves an unknown state
  task automatic glitch(input string name, input int index, input logic actual);
    int allowed;
    allowed = changes[index + 4];
    if (last[index] === 1'bx && actual !== 1'bx)
      allowed = 1;
    if (changes[index] != allowed)
      fail($sformatf("%s changed %0d times between samples, model %0d times, glitch", name, changes[index], allowed));
  endtask

  task automatic sample();
    if (judging) begin
      compare("pd", pd, pd_model, 0);
      compare("rst", rst, rst_model, 1);
      compare("valid", valid, valid_model, 2);
      glitch("pd", 0, pd);
      glitch("rst", 1, rst);
      glitch("valid", 2, valid);
      if (gclk_known) begin
        compare("gclk", gclk, gclk_model, 3);
        glitch("gclk", 3, gclk);
      end
    end
    foreach (changes[index])
      changes[index] = 0;
    last = {gclk, valid, rst, pd};
  endtask

  // Sample in the middle of each phase, so that every interval holds one clk edge
  always begin
    @(posedge clk);
    #(QUARTER) sample();
    @(negedge clk);
    #(QUARTER) sample();
    if (judging)
      gclk_known = 1'b1;
  end

  // Wait for a point of the clock: the rising edge, then the offset
  task automatic at_rise(input realtime offset);
    @(posedge clk);
    #(offset);
  endtask

  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
  endtask

  // Check the outputs 1 ns after en or rst_n fell, before any clk edge
  task automatic check_at_once();
    #1;
    if (pd !== 1'b1) fail("pd did not rise at once");
    if (rst !== 1'b1) fail("rst did not rise at once");
    if (valid !== 1'b0) fail("valid did not fall at once");
  endtask

  task automatic check_pd_released();
    #1;
    if (pd !== 1'b0) fail("pd not released at once by en and rst_n");
  endtask

  task automatic wake(input realtime offset, input string name);
    scenario = name;
    $display("%0.1f ns: %s", $realtime, name);
    at_rise(offset);
    en = 1'b1;
    check_pd_released();
    cycles(READY_EDGE + 4);
  endtask

  task automatic sleep(input realtime offset);
    at_rise(offset);
    en = 1'b0;
    check_at_once();
    cycles(2);
  endtask

  // Hold an unreachable count across one gated edge, then let it run
  logic [2:0] forced_count;

  task automatic force_count(input logic [2:0] value);
    scenario = $sformatf("unreachable count %0d", value);
    $display("%0.1f ns: %s", $realtime, scenario);
    forced_count = value;
    at_rise(HALF + 20);
    force dut.count = forced_count;
    @(posedge clk);
    forced = 1'b1;
    #(20) release dut.count;
    cycles(4);
  endtask

  // Hold an unreachable count across one gated edge, then put the count
  // back in range; power-down must hold until en falls
  task automatic upset_and_return(input logic [2:0] value, input logic [2:0] back);
    scenario = $sformatf("unreachable count %0d, then count %0d", value, back);
    $display("%0.1f ns: %s", $realtime, scenario);
    forced_count = value;
    at_rise(HALF + 20);
    force dut.count = forced_count;
    @(posedge clk);
    forced = 1'b1;
    #(20) forced_count = back;
    force dut.count = forced_count;
    @(posedge clk);
    #(20) release dut.count;
    cycles(READY_EDGE + 4);
  endtask

`ifndef NETLIST
  `define NETLIST "seq"
`endif

  initial begin
    $display("seq_tb: %s", `NETLIST);

    // Start with en high and every flop unknown, then reset in a low phase
    cycles(2);
    #(HALF + 30) rst_n = 1'b0;
    #1 judging = 1'b1;
    check_at_once();
    cycles(3);

    // Leave reset with en already high
    scenario = "rst_n release";
    $display("%0.1f ns: %s", $realtime, scenario);
    at_rise(1);
    rst_n = 1'b1;
    check_pd_released();
    cycles(READY_EDGE + 4);
    sleep(40);

    // Wake at each phase of clk
    wake(1, "en just after a rising edge");
    sleep(HALF + 40);
    wake(40, "en in the high phase");
    sleep(HALF - 2);
    wake(HALF + 1, "en just after a falling edge");
    sleep(2);
    wake(HALF + 60, "en in the low phase");
    sleep(HALF + 80);
    wake(PERIOD - 2, "en just before a rising edge");
    sleep(HALF - 10);

    // Drop en during rst, between rst and valid, and for a short pulse
    scenario = "en drops at cycle 1";
    $display("%0.1f ns: %s", $realtime, scenario);
    at_rise(10);
    en = 1'b1;
    cycles(FIRST_EDGE + 1);
    #(30) en = 1'b0;
    check_at_once();
    cycles(2);
    wake(70, "en again after the drop");

    scenario = "en drops at cycle 3";
    $display("%0.1f ns: %s", $realtime, scenario);
    en = 1'b0;
    at_rise(15);
    en = 1'b1;
    cycles(FIRST_EDGE + 3);
    #(HALF + 20) en = 1'b0;
    check_at_once();
    cycles(2);

    wake(50, "en pulse of 10 ns low while valid");
    at_rise(HALF + 30);
    en = 1'b0;
    check_at_once();
    #(9) en = 1'b1;
    cycles(READY_EDGE + 4);

    // Assert rst_n during rst and while valid
    scenario = "rst_n at cycle 1";
    $display("%0.1f ns: %s", $realtime, scenario);
    at_rise(25);
    rst_n = 1'b0;
    check_at_once();
    cycles(2);
    at_rise(HALF + 5);
    rst_n = 1'b1;
    cycles(FIRST_EDGE + 1);
    #(50) rst_n = 1'b0;
    check_at_once();
    cycles(2);
    scenario = "rst_n while valid";
    $display("%0.1f ns: %s", $realtime, scenario);
    at_rise(5);
    rst_n = 1'b1;
    cycles(READY_EDGE + 4);
    #(HALF + 45) rst_n = 1'b0;
    check_at_once();
    cycles(2);
    at_rise(100);
    rst_n = 1'b1;
    cycles(READY_EDGE + 4);

    // Every unreachable count must decode to power-down and stay there
    for (int value = READY_CYCLE + 1; value <= 7; value++) begin
      force_count(value[2:0]);
      sleep(HALF + 50);
      wake(20, "wake after the unreachable count");
    end
    for (int value = READY_CYCLE + 1; value <= 7; value++) begin
      upset_and_return(value[2:0], 3'd1);
      sleep(HALF + 50);
      wake(20, "wake after the upset count");
    end
    upset_and_return(3'd7, 3'(READY_CYCLE));
    sleep(HALF + 50);
    wake(20, "wake after the upset count");
    sleep(60);

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
