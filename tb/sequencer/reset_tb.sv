// Sequencer reset test
//
// Looks for unknown (x or z) outputs of read_path_model (WLEN, D, VALID) and of its
// sequencer (PRECHARGE, HOLD, LATCH) from 1 ps after RST_N first falls to the end: through
// reset, the reset wait, reads after the release, a reset in the middle of a read and a
// reset shorter than a clock cycle. Every change of an output and a sample every 0.25 ns
// are checked. Each output that is ever unknown prints a FAIL line and counts once, and
// the last line is reset_unknowns = N.

`timescale 1ns / 1ps

module reset_tb;

  localparam real CLOCK_PERIOD = 5.0;
  localparam real FIRST_EDGE = 2.5;
  localparam real LAUNCH_DELAY = 0.3;
  localparam real CHECK_STEP = 0.25;
  localparam real CHECK_PHASE = 0.1;
  localparam int MAX_CYCLES = 1000;
  localparam int OUTPUTS = 6;

  logic CLK = 1'b0, RST_N = 1'b1, SE = 1'b0;
  logic WLEN, VALID;
  logic [1:0] D;
  real cell_resistance = 10e3;

  read_path_model dut (
      .CLK(CLK), .RST_N(RST_N), .SE(SE), .cell_resistance(cell_resistance),
      .WLEN(WLEN), .D(D), .VALID(VALID)
  );

  int reset_wait;
  int cycle = -1;
  int unknowns = 0;
  int checks = 0;
  bit watching = 1'b0;
  bit flagged [0:OUTPUTS-1];
  string phase = "before reset";

  // Clock
  initial begin
    #(FIRST_EDGE);
    forever begin
      cycle = cycle + 1;
      CLK = 1'b1;
      #(CLOCK_PERIOD / 2) CLK = 1'b0;
      #(CLOCK_PERIOD / 2);
    end
  end

  function automatic real edge_time(input int number);
    return FIRST_EDGE + number * CLOCK_PERIOD;
  endfunction

  task automatic finish_test();
    $display("reset_unknowns = %0d", unknowns);
    $finish(0);
  endtask

  always @(posedge CLK)
    if (cycle >= MAX_CYCLES - 1) begin
      unknowns = unknowns + 1;
      $display("FAIL watchdog: the test did not end within %0d cycles", MAX_CYCLES);
      finish_test();
    end

  // Unknown outputs
  function automatic string output_name(input int index);
    case (index)
      0: return "WLEN";
      1: return "D";
      2: return "VALID";
      3: return "PRECHARGE";
      4: return "HOLD";
      default: return "LATCH";
    endcase
  endfunction

  function automatic string output_value(input int index);
    case (index)
      0: return $sformatf("%b", WLEN);
      1: return $sformatf("%b", D);
      2: return $sformatf("%b", VALID);
      3: return $sformatf("%b", dut.PRECHARGE);
      4: return $sformatf("%b", dut.HOLD);
      default: return $sformatf("%b", dut.LATCH);
    endcase
  endfunction

  function automatic bit output_unknown(input int index);
    case (index)
      0: return $isunknown(WLEN);
      1: return $isunknown(D);
      2: return $isunknown(VALID);
      3: return $isunknown(dut.PRECHARGE);
      4: return $isunknown(dut.HOLD);
      default: return $isunknown(dut.LATCH);
    endcase
  endfunction

  task automatic check_outputs();
    if (!watching) return;
    checks = checks + 1;
    for (int index = 0; index < OUTPUTS; index++)
      if (output_unknown(index) && !flagged[index]) begin
        flagged[index] = 1'b1;
        unknowns = unknowns + 1;
        $display("FAIL reset unknown: %s is %s %s (%.3f ns, cycle %0d)", output_name(index),
                 output_value(index), phase, $realtime, cycle);
      end
  endtask

  // Every change, after 1 ps for zero-time updates to settle
  wire any_unknown = (^{WLEN, D, VALID, dut.PRECHARGE, dut.HOLD, dut.LATCH}) === 1'bx;

  always @(posedge any_unknown) begin
    #0.001;
    check_outputs();
  end

  // Sampled check, off the clock edges
  initial begin
    #(CHECK_PHASE);
    forever begin
      check_outputs();
      #(CHECK_STEP);
    end
  end

  // Host
  task automatic wait_cycle(input int number);
    while (cycle < number) @(posedge CLK);
  endtask

  task automatic pulse_se(input real resistance);
    @(posedge CLK);
    #(LAUNCH_DELAY);
    cell_resistance = resistance;
    SE = 1'b1;
    @(posedge CLK);
    #(LAUNCH_DELAY);
    SE = 1'b0;
  endtask

  task automatic read_and_report(input real resistance);
    int start;
    pulse_se(resistance);
    start = cycle;
    while (VALID !== 1'b1 && cycle < start + 8) @(posedge CLK);
    $display("read of %.0f Ohm: D = %b, VALID = %b at cycle %0d %s", resistance, D, VALID, cycle, phase);
  endtask

  task automatic assert_reset(input string name);
    RST_N = 1'b0;
    phase = name;
    $display("RST_N falls %s (%.3f ns)", name, $realtime);
    #0.001;
    watching = 1'b1;
    check_outputs();
  endtask

  task automatic release_reset();
    @(posedge CLK);
    #2.0;
    RST_N = 1'b1;
    phase = "in the reset wait";
    $display("RST_N rises (%.3f ns)", $realtime);
  endtask

  real levels [0:3] = '{10e3, 20e3, 40e3, 80e3};

  initial begin
    reset_wait = dut.sequencer.RESET_WAIT;
    for (int index = 0; index < OUTPUTS; index++) flagged[index] = 1'b0;
    $display("reset test: RESET_WAIT %0d", reset_wait);

    // Reset from an unknown state, with SE pulses while held
    wait_cycle(0);
    #2.0;
    assert_reset("in the first reset");
    pulse_se(20e3);
    pulse_se(40e3);
    wait_cycle(cycle + 2);
    release_reset();

    // SE during the reset wait, then reads at every level
    wait_cycle(cycle + 4);
    pulse_se(80e3);
    wait_cycle(cycle + reset_wait);
    phase = "after the first release";
    foreach (levels[level]) read_and_report(levels[level]);

    // Reset in the middle of a read, after LATCH rises and before the decisions
    pulse_se(80e3);
    wait_cycle(cycle + 3);
    #0.5;
    assert_reset("in a reset during a read");
    wait_cycle(cycle + 3);
    release_reset();
    wait_cycle(cycle + reset_wait + 2);
    phase = "after the second release";
    foreach (levels[level]) read_and_report(levels[3 - level]);

    // Reset shorter than a cycle, while integrating
    pulse_se(40e3);
    wait_cycle(cycle + 2);
    #2.0;
    assert_reset("in a reset of 1 ns");
    #1.0;
    RST_N = 1'b1;
    phase = "in the wait after a reset of 1 ns";
    wait_cycle(cycle + reset_wait + 2);
    phase = "after a reset of 1 ns";
    foreach (levels[level]) read_and_report(levels[level]);
    wait_cycle(cycle + 4);

    if (checks < 1000) begin
      unknowns = unknowns + 1;
      $display("FAIL reset test: only %0d checks ran", checks);
    end
    $display("%0d checks over %0d cycles", checks, cycle + 1);
    finish_test();
  end

endmodule
