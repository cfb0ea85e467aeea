// Read sequencer bench
//
// Self-checking bench of read_sequencer inside read_path_model at the model's defaults.
// Rising CLK edges are numbered as cycles from 0 at 2.5 ns, 5 ns apart, and half cycles
// from 0 at the same edge, so cycle n rises at half cycle 2n and falls at 2n + 1. The host
// launches SE 0.3 ns after a rising edge for one cycle, the sequencer samples it at the
// falling edge of that cycle, and the host ignores VALID at the first rising edge after SE
// and polls it on every later rising edge. WLEN, PRECHARGE, HOLD, LATCH, VALID and D are
// traced 1 ns after every rising and falling edge and compared with the schedule that the
// RTL's parameters give.
// Every failed check prints a line starting with FAIL, and the last line is failures = N.

`timescale 1ns / 1ps

module read_sequencer_tb;

  localparam real CLOCK_PERIOD = 5.0;
  localparam real FIRST_EDGE = 2.5;
  localparam real LAUNCH_DELAY = 0.3;
  localparam real SAMPLE_DELAY = 1.0;
  localparam real SETTLE = 0.01;
  localparam int MAX_CYCLES = 3000;
  localparam int MAX_HALVES = 2 * MAX_CYCLES;
  localparam int MAX_READS = 400;
  localparam int MAX_RESETS = 40;

  // Traced signals
  localparam int WLEN_TRACE = 0;
  localparam int PRECHARGE_TRACE = 1;
  localparam int HOLD_TRACE = 2;
  localparam int LATCH_TRACE = 3;
  localparam int VALID_TRACE = 4;
  localparam int D_TRACE = 5;
  localparam int SIGNALS = 6;

  logic CLK = 1'b0, RST_N = 1'b1, SE = 1'b0;
  logic WLEN, VALID;
  logic [1:0] D;
  real cell_resistance = 10e3;

  read_path_model dut (
      .CLK(CLK), .RST_N(RST_N), .SE(SE), .cell_resistance(cell_resistance),
      .WLEN(WLEN), .D(D), .VALID(VALID)
  );

  // Schedule parameters of the RTL
  int hold_edge, latch_edge, wlen_edge, read_cycles, reset_wait;

  // Failure count
  int failures = 0;
  int cycle = -1;
  int half_cycle = -1;

  task automatic fail(input string check, input string detail);
    failures = failures + 1;
    $display("FAIL %s: %s (%.3f ns, cycle %0d)", check, detail, $realtime, cycle);
  endtask

  // A trace failure gives the sample time of the half cycle, not the time of the check
  task automatic fail_trace(input string check, input string detail, input int number);
    failures = failures + 1;
    $display("FAIL %s: %s (%.3f ns, cycle %.1f)", check, detail, half_time(number) + SAMPLE_DELAY,
             number / 2.0);
  endtask

  task automatic finish_bench();
    $display("failures = %0d", failures);
    $finish(0);
  endtask

  // Clock
  // The cycle and half-cycle numbers move before CLK does, so every process woken by the
  // edge sees them.
  initial begin
    #(FIRST_EDGE);
    forever begin
      cycle = cycle + 1;
      half_cycle = half_cycle + 1;
      CLK = 1'b1;
      #(CLOCK_PERIOD / 2);
      half_cycle = half_cycle + 1;
      CLK = 1'b0;
      #(CLOCK_PERIOD / 2);
    end
  end

  function automatic real edge_time(input int number);
    return FIRST_EDGE + number * CLOCK_PERIOD;
  endfunction

  function automatic real half_time(input int number);
    return FIRST_EDGE + number * CLOCK_PERIOD / 2;
  endfunction

  // Half cycles of the rising and the falling edge of a cycle
  function automatic int rising_half(input int number);
    return 2 * number;
  endfunction

  function automatic int falling_half(input int number);
    return 2 * number + 1;
  endfunction

  always @(posedge CLK)
    if (cycle >= MAX_CYCLES - 1) begin
      fail("watchdog", $sformatf("the bench did not end within %0d cycles", MAX_CYCLES));
      finish_bench();
    end

  // Trace after every rising and falling edge
  logic trace [0:SIGNALS-1][0:MAX_HALVES-1];
  logic [1:0] d_trace [0:MAX_HALVES-1];

  always @(posedge CLK or negedge CLK) begin
    #(SAMPLE_DELAY);
    if (half_cycle >= 0 && half_cycle < MAX_HALVES) begin
      trace[WLEN_TRACE][half_cycle] = WLEN;
      trace[PRECHARGE_TRACE][half_cycle] = dut.PRECHARGE;
      trace[HOLD_TRACE][half_cycle] = dut.HOLD;
      trace[LATCH_TRACE][half_cycle] = dut.LATCH;
      trace[VALID_TRACE][half_cycle] = VALID;
      d_trace[half_cycle] = D;
    end
  end

  // Reads and resets the checks expect
  // A read's request is the cycle whose falling edge samples its SE rise, and its start
  // the cycle whose falling edge starts it.
  int read_request [0:MAX_READS-1];
  int read_start [0:MAX_READS-1];
  int reads = 0;
  real reset_assert_time [0:MAX_RESETS-1];
  int reset_release_half [0:MAX_RESETS-1];
  int resets = 0;

  task automatic expect_read(input int request, input int start);
    if (reads >= MAX_READS) begin
      fail("bench capacity", "too many reads");
      finish_bench();
    end
    read_request[reads] = request;
    read_start[reads] = start;
    reads = reads + 1;
  endtask

  function automatic int expected_code(input real resistance);
    real current;
    current = 0.2 / resistance;
    return int'(current < 15e-6) + int'(current < 7.5e-6) + int'(current < 3.75e-6);
  endfunction

  function automatic string signal_name(input int signal);
    case (signal)
      WLEN_TRACE: return "WLEN";
      PRECHARGE_TRACE: return "PRECHARGE";
      HOLD_TRACE: return "HOLD";
      LATCH_TRACE: return "LATCH";
      VALID_TRACE: return "VALID";
      default: return "D";
    endcase
  endfunction

  // Host timing
  task automatic wait_cycle(input int number);
    if (cycle > number) fail("bench timing", $sformatf("cycle %0d has already passed", number));
    while (cycle < number) @(posedge CLK);
  endtask

  task automatic wait_until(input real instant);
    if (instant < $realtime) fail("bench timing", $sformatf("%.3f ns has already passed", instant));
    else #(instant - $realtime);
  endtask

  // One SE pulse, launched after the rising edge of cycle request and sampled at its falling edge
  task automatic pulse_se(input int request, input real resistance);
    wait_cycle(request);
    wait_until(edge_time(request) + LAUNCH_DELAY);
    cell_resistance = resistance;
    SE = 1'b1;
    wait_cycle(request + 1);
    wait_until(edge_time(request + 1) + LAUNCH_DELAY);
    SE = 1'b0;
  endtask

  // Host poll of one read
  // VALID and D are read at the rising edge itself, before the sequencer's registers move,
  // as a host register would sample them. The first rising edge after SE still shows the
  // read before, so the polls start at the second. The poll ends at the last rising edge
  // before the earliest next read can start, so a read that decides later than that counts
  // as a miss.
  task automatic poll(input string name, input int request, input int start, input real resistance,
                      input int last, input bit want_valid, output int seen);
    int code;
    code = expected_code(resistance);
    seen = -1;
    for (int number = request + 2; number <= last && seen < 0; number++) begin
      wait_cycle(number);
      if (VALID === 1'b1) seen = number;
      else if (VALID !== 1'b0) fail(name, $sformatf("VALID is %b at a poll", VALID));
    end
    if (!want_valid) begin
      if (seen >= 0)
        fail(name, $sformatf("VALID seen at +%0d, expected none to +%0d", seen - request, last - request));
      else $display("%s: no VALID from +2 to +%0d, as expected", name, last - request);
      return;
    end
    if (seen < 0) begin
      fail(name, $sformatf("no VALID at the polls of cycles %0d to %0d (SE sampled at cycle %0d)",
                           request + 2, last, request));
      return;
    end
    if (seen <= start + latch_edge)
      fail(name, $sformatf("VALID seen at the poll of cycle %0d, not after the read's LATCH edge at cycle %0d",
                           seen, start + latch_edge));
    if (D !== 2'(code))
      fail(name, $sformatf("%.0f Ohm read D = %0d, expected %0d", resistance, D, code));
    $display("%s: %.0f Ohm, SE sampled at cycle %0d, start +%0d, VALID seen at +%0d, D = %0d (expected %0d)",
             name, resistance, request, start - request, seen - request, D, code);
  endtask

  task automatic host_read(input string name, input int request, input int start, input real resistance);
    int seen;
    expect_read(request, start);
    pulse_se(request, resistance);
    poll(name, request, start, resistance, start + read_cycles, 1'b1, seen);
  endtask

  // Reset control
  // RST_N moves 2 ns after an edge, never at an edge or at a trace sample.
  task automatic check_reset_values(input string name);
    if (WLEN !== 1'b0) fail(name, $sformatf("WLEN is %b, reset value 0", WLEN));
    if (dut.PRECHARGE !== 1'b0) fail(name, $sformatf("PRECHARGE is %b, reset value 0", dut.PRECHARGE));
    if (dut.HOLD !== 1'b1) fail(name, $sformatf("HOLD is %b, reset value 1", dut.HOLD));
    if (dut.LATCH !== 1'b0) fail(name, $sformatf("LATCH is %b, reset value 0", dut.LATCH));
    if (D !== 2'b00) fail(name, $sformatf("D is %b, reset value 00", D));
    if (VALID !== 1'b0) fail(name, $sformatf("VALID is %b, reset value 0", VALID));
  endtask

  task automatic assert_reset(input string name);
    if (resets >= MAX_RESETS) begin
      fail("bench capacity", "too many resets");
      finish_bench();
    end
    RST_N = 1'b0;
    reset_assert_time[resets] = $realtime;
    reset_release_half[resets] = MAX_HALVES;
    resets = resets + 1;
    #(SETTLE);
    check_reset_values(name);
  endtask

  // Release after the next rising edge
  // The synchroniser lets the sequencer go at the second rising edge after the release, and
  // first_idle is the cycle whose falling edge can first start a read, RESET_WAIT falling
  // edges later.
  task automatic release_reset(input string name, output int first_idle);
    @(posedge CLK);
    #2.0;
    RST_N = 1'b1;
    reset_release_half[resets - 1] = rising_half(cycle + 2);
    first_idle = cycle + 1 + reset_wait;
    #(SETTLE);
    check_reset_values(name);
  endtask

  // Forced comparator outputs
  logic [3:1] forced_t, forced_done;

  // VALID against LATCH and the three DONE flags, at every change
  logic checking = 1'b0;
  wire valid_mismatch = checking &&
      (VALID !== (dut.LATCH & dut.DONE[1] & dut.DONE[2] & dut.DONE[3]));

  always @(posedge valid_mismatch) begin
    #0.001;
    if (valid_mismatch)
      fail("VALID gate", $sformatf("VALID %b with LATCH %b and DONE %b", VALID, dut.LATCH, dut.DONE));
  end

  // Reference schedule
  // Each read has the falling edge that samples its SE (request) and the falling edge that
  // starts it. From the start WLEN is high until falling edge WLEN_EDGE and PRECHARGE until
  // the next falling edge, HOLD is low from rising edge HOLD_EDGE to the rising edge after
  // WLEN falls, and LATCH is low from the rising edge after a request's falling edge until
  // its read's rising edge LATCH_EDGE.
  // Reset puts every output at its reset value and drops the reads started before it.
  // VALID is expected low while LATCH is, and D is 0 in reset. Every index is a half cycle.
  logic expected [0:SIGNALS-1][0:MAX_HALVES-1];
  int last_reset_at [0:MAX_HALVES-1];
  int checked_through = -1;
  int reference_reset_half = -1;
  logic reference_latch = 1'b0;
  bit mismatch_before [0:SIGNALS-1];

  function automatic bit in_reset(input int number);
    for (int index = 0; index < resets; index++)
      if (reset_assert_time[index] <= half_time(number) + SAMPLE_DELAY &&
          number < reset_release_half[index])
        return 1'b1;
    return 1'b0;
  endfunction

  task automatic build_reference(input int number);
    logic wlen, precharge, hold, rise, held;
    int start;
    if (in_reset(number)) begin
      reference_reset_half = number;
      reference_latch = 1'b0;
      expected[WLEN_TRACE][number] = 1'b0;
      expected[PRECHARGE_TRACE][number] = 1'b0;
      expected[HOLD_TRACE][number] = 1'b1;
      expected[LATCH_TRACE][number] = 1'b0;
      expected[VALID_TRACE][number] = 1'b0;
      expected[D_TRACE][number] = 1'b1;
    end else begin
      wlen = 1'b0;
      precharge = 1'b0;
      hold = 1'b1;
      rise = 1'b0;
      held = 1'b0;
      for (int index = 0; index < reads; index++) begin
        start = read_start[index];
        if (falling_half(start) <= reference_reset_half) continue;
        if (number >= falling_half(start) && number < falling_half(start + wlen_edge)) wlen = 1'b1;
        if (number >= falling_half(start) && number < falling_half(start + 1)) precharge = 1'b1;
        if (number >= rising_half(start + hold_edge) && number < rising_half(start + wlen_edge + 1)) hold = 1'b0;
        if (number == rising_half(start + latch_edge)) rise = 1'b1;
        if (number >= rising_half(read_request[index] + 1) && number <= rising_half(start + 1)) held = 1'b1;
      end
      if (held) reference_latch = 1'b0;
      else if (rise) reference_latch = 1'b1;
      expected[WLEN_TRACE][number] = wlen;
      expected[PRECHARGE_TRACE][number] = precharge;
      expected[HOLD_TRACE][number] = hold;
      expected[LATCH_TRACE][number] = reference_latch;
      expected[VALID_TRACE][number] = reference_latch ? 1'bx : 1'b0;
      expected[D_TRACE][number] = 1'bx;
    end
    last_reset_at[number] = reference_reset_half;
  endtask

  function automatic logic seen_value(input int signal, input int number);
    if (signal == D_TRACE) return d_trace[number] === 2'b00;
    return trace[signal][number];
  endfunction

  // Rises and falls of a signal over half cycles first to last, in cycles from base
  function automatic string transitions(input int signal, input int first, input int last, input int base,
                                        input bit reference);
    string text;
    logic previous, present;
    text = "";
    for (int number = first; number <= last && number <= checked_through; number++) begin
      if (number < 1) continue;
      previous = reference ? expected[signal][number - 1] : seen_value(signal, number - 1);
      present = reference ? expected[signal][number] : seen_value(signal, number);
      if (previous === 1'b0 && present === 1'b1) text = {text, $sformatf(" rise +%.1f", (number - base) / 2.0)};
      if (previous === 1'b1 && present === 1'b0) text = {text, $sformatf(" fall +%.1f", (number - base) / 2.0)};
      if (present !== 1'b0 && present !== 1'b1)
        text = {text, $sformatf(" %b at +%.1f", present, (number - base) / 2.0)};
    end
    if (text == "") text = " none";
    return text;
  endfunction

  // Positions are in cycles from the rising edge that the read's SE follows
  function automatic string describe(input int signal, input int number);
    int owner, base;
    owner = -1;
    if (last_reset_at[number] == number) return $sformatf("in reset at cycle %.1f", number / 2.0);
    for (int index = 0; index < reads; index++) begin
      if (falling_half(read_start[index]) <= last_reset_at[number]) continue;
      if (number >= falling_half(read_start[index]) && number < falling_half(read_start[index] + read_cycles))
        owner = index;
    end
    if (owner < 0)
      for (int index = 0; index < reads; index++) begin
        if (falling_half(read_start[index]) <= last_reset_at[number]) continue;
        if (number >= falling_half(read_request[index]) && number < falling_half(read_start[index])) owner = index;
      end
    if (owner < 0) return $sformatf("idle at cycle %.1f", number / 2.0);
    base = rising_half(read_request[owner]);
    if (signal == D_TRACE)
      return $sformatf("read %0d (SE sampled at cycle %0d) at +%.1f", owner, read_request[owner],
                       (number - base) / 2.0);
    return $sformatf("read %0d (SE sampled at cycle %0d, start +%0d) at +%.1f, seen%s, expected%s",
                     owner, read_request[owner], read_start[owner] - read_request[owner], (number - base) / 2.0,
                     transitions(signal, base, falling_half(read_start[owner] + read_cycles) - 1, base, 1'b0),
                     transitions(signal, base, falling_half(read_start[owner] + read_cycles) - 1, base, 1'b1));
  endfunction

  // Compare the trace with the reference up to a cycle already sampled
  task automatic check_trace(input int through);
    int first;
    bit mismatch;
    first = checked_through + 1;
    for (int number = first; number <= through; number++) build_reference(number);
    checked_through = through;
    for (int number = first; number <= through; number++)
      for (int signal = 0; signal < SIGNALS; signal++) begin
        if (expected[signal][number] === 1'bx) mismatch = 1'b0;
        else mismatch = seen_value(signal, number) !== expected[signal][number];
        if (mismatch && !mismatch_before[signal]) begin
          if (signal == D_TRACE)
            fail_trace("D in reset", $sformatf("D = %b, %s", d_trace[number], describe(signal, number)), number);
          else if (signal == VALID_TRACE)
            fail_trace("VALID low while LATCH is low", describe(signal, number), number);
          else
            fail_trace({"schedule of ", signal_name(signal)}, describe(signal, number), number);
        end
        mismatch_before[signal] = mismatch;
      end
  endtask

  // Check through the falling edge before the present rising edge, already sampled
  task automatic check_now();
    wait_cycle(cycle + 1);
    check_trace(rising_half(cycle) - 1);
  endtask

  // Read starts seen as WLEN rises over a range of half cycles
  function automatic int starts_between(input int first, input int last);
    int count;
    count = 0;
    for (int number = first; number <= last; number++)
      if (number >= 1 && trace[WLEN_TRACE][number - 1] === 1'b0 && trace[WLEN_TRACE][number] === 1'b1)
        count = count + 1;
    return count;
  endfunction

  // One read start from the rising edge of cycle first to the end of the read at start
  task automatic check_one_start(input string name, input int first, input int start);
    int count;
    wait_cycle(start + read_cycles + 1);
    count = starts_between(rising_half(first), falling_half(start + read_cycles) - 1);
    if (count != 1 || trace[WLEN_TRACE][falling_half(start)] !== 1'b1 ||
        trace[WLEN_TRACE][falling_half(start) - 1] !== 1'b0)
      fail(name, $sformatf("%0d read starts from cycle %0d to %0d, expected one at the falling edge of cycle %0d",
                           count, first, start + read_cycles, start));
  endtask

  // Levels
  real levels [0:3] = '{10e3, 20e3, 40e3, 80e3};
  real spread [0:1] = '{0.9, 1.1};
  // Every ordered pair of different codes once, as back-to-back neighbours
  int code_walk [0:12] = '{0, 1, 2, 3, 0, 2, 1, 3, 1, 0, 3, 2, 0};

  // Test sequence
  int first_idle, request, start, next, seen, first_start;
  int reset_offsets [0:3];
  int phase_cycles [0:5];
  // Resets fall 2 ns after a rising or a falling edge, or 0.5 ns after LATCH rises, and never
  // at a trace sample
  real phase_delays [0:5] = '{4.5, 4.5, 2.0, 0.5, 4.0, 4.5};
  string phase_names [0:5] = '{"in PRECHARGE", "after PRECHARGE", "while integrating",
                               "before the decisions", "with VALID high", "after WLEN falls"};
  logic [3:1] done_sequence [0:10] = '{3'b000, 3'b001, 3'b011, 3'b111, 3'b110, 3'b111, 3'b101,
                                       3'b111, 3'b010, 3'b100, 3'b111};
  logic [3:1] one_low [0:2] = '{3'b110, 3'b101, 3'b011};

  initial begin
    hold_edge = dut.sequencer.HOLD_EDGE;
    latch_edge = dut.sequencer.LATCH_EDGE;
    wlen_edge = dut.sequencer.WLEN_EDGE;
    read_cycles = dut.sequencer.READ_CYCLES;
    reset_wait = dut.sequencer.RESET_WAIT;
    $display("read sequencer bench: HOLD_EDGE %0d LATCH_EDGE %0d WLEN_EDGE %0d READ_CYCLES %0d RESET_WAIT %0d",
             hold_edge, latch_edge, wlen_edge, read_cycles, reset_wait);
    for (int signal = 0; signal < SIGNALS; signal++) mismatch_before[signal] = 1'b0;
    if (read_cycles < 5 || latch_edge > wlen_edge) begin
      fail("bench setup", "the read scenarios need READ_CYCLES of 5 or more and LATCH before WLEN falls");
      finish_bench();
    end
    phase_cycles = '{0, 1, hold_edge, latch_edge, latch_edge, wlen_edge};

    // Power-up reset
    $display("power-up reset");
    #1.0;
    assert_reset("reset at power-up");
    checking = 1'b1;
    wait_cycle(3);
    release_reset("power-up reset release", first_idle);
    host_read("first read after power-up", first_idle, first_idle, 20e3);

    // Host reads at every level and 10 percent either side
    $display("host reads at every level");
    next = cycle + 3;
    foreach (levels[level]) begin
      host_read($sformatf("host read %.0f Ohm", levels[level]), next, next, levels[level]);
      next = next + read_cycles + 2;
      foreach (spread[side]) begin
        host_read($sformatf("host read %.0f Ohm", levels[level] * spread[side]), next, next,
                  levels[level] * spread[side]);
        next = next + read_cycles + 2;
      end
    end
    check_now();

    // Decode of every thermometer code, bubbles included
    $display("decode of all eight thermometer codes");
    wait_cycle(cycle + 1);
    #(SAMPLE_DELAY);
    forced_t = 3'b000;
    force dut.T = forced_t;
    for (int value = 0; value < 8; value++) begin
      forced_t = 3'(value);
      #(SETTLE);
      if (D !== 2'(forced_t[1]) + 2'(forced_t[2]) + 2'(forced_t[3]))
        fail("decode", $sformatf("T = %b gives D = %b, expected %0d", forced_t, D,
                                 int'(forced_t[1]) + int'(forced_t[2]) + int'(forced_t[3])));
    end
    release dut.T;

    // VALID from the DONE flags with LATCH high
    $display("VALID from the DONE flags");
    if (dut.LATCH !== 1'b1) fail("VALID gate", "LATCH is not high after a finished read");
    forced_done = 3'b111;
    force dut.DONE = forced_done;
    foreach (done_sequence[step]) begin
      forced_done = done_sequence[step];
      #(SETTLE);
      if (VALID !== (forced_done == 3'b111))
        fail("VALID gate", $sformatf("DONE forced to %b with LATCH high gives VALID %b", forced_done, VALID));
    end
    release dut.DONE;

    // DONE flags forced high while LATCH is low
    request = cycle + 3;
    expect_read(request, request);
    pulse_se(request, 40e3);
    forced_done = 3'b111;
    force dut.DONE = forced_done;
    #(SETTLE);
    for (int number = request + 1; number <= request + latch_edge; number++) begin
      wait_cycle(number);
      if (VALID !== 1'b0) fail("VALID gate", $sformatf("VALID %b with LATCH low and DONE forced to 111", VALID));
    end
    #(SETTLE);
    if (dut.LATCH !== 1'b1 || VALID !== 1'b1)
      fail("VALID gate", $sformatf("LATCH %b and DONE forced to 111 give VALID %b at the LATCH edge",
                                   dut.LATCH, VALID));
    #(SAMPLE_DELAY);
    release dut.DONE;
    wait_cycle(request + read_cycles + 1);

    // One DONE flag forced low through a read
    foreach (one_low[pattern]) begin
      request = cycle + 2;
      expect_read(request, request);
      pulse_se(request, levels[pattern + 1]);
      forced_done = one_low[pattern];
      force dut.DONE = forced_done;
      poll($sformatf("VALID with DONE forced to %b", one_low[pattern]), request, request, levels[pattern + 1],
           request + read_cycles, 1'b0, seen);
      #(SAMPLE_DELAY);
      forced_done = 3'b111;
      #(SETTLE);
      if (VALID !== 1'b1)
        fail("VALID gate", $sformatf("VALID %b once all three DONE flags are forced high", VALID));
      else if (D !== 2'(expected_code(levels[pattern + 1])))
        fail("VALID gate", $sformatf("D = %0d once all three DONE flags are forced high, expected %0d", D,
                                     expected_code(levels[pattern + 1])));
      release dut.DONE;
      wait_cycle(request + read_cycles + 1);
    end
    check_now();

    // Back-to-back reads at the shortest period
    $display("back-to-back reads %0d cycles apart", read_cycles);
    next = cycle + 2;
    first_start = next;
    foreach (code_walk[step]) begin
      host_read($sformatf("back-to-back read %0d", step), next, next, levels[code_walk[step]]);
      next = next + read_cycles;
    end
    foreach (code_walk[step]) begin
      host_read($sformatf("back-to-back read %0d at 10 percent", step + $size(code_walk)), next, next,
                levels[code_walk[step]] * spread[step % 2]);
      next = next + read_cycles;
    end
    wait_cycle(next + 1);
    check_now();
    if (starts_between(rising_half(first_start), rising_half(next)) != 2 * $size(code_walk))
      fail("back-to-back reads", $sformatf("%0d read starts, expected %0d",
                                           starts_between(rising_half(first_start), rising_half(next)),
                                           2 * $size(code_walk)));

    // SE raised during a read
    // A one-cycle SE pulse cannot rise again at the next edge, so the first rise that a
    // read can see is at +2. The host polls the first read up to the edge that it launches
    // the second SE after.
    $display("SE raised during a read");
    for (int offset = 2; offset < read_cycles; offset++) begin
      start = cycle + 2;
      expect_read(start, start);
      pulse_se(start, 80e3);
      if (offset > latch_edge)
        poll($sformatf("read before a request at +%0d", offset), start, start, 80e3, start + offset, 1'b1,
             seen);
      host_read($sformatf("request at +%0d of a read", offset), start + offset, start + read_cycles, 10e3);
      check_one_start($sformatf("request at +%0d of a read", offset), start + 1, start + read_cycles);
      wait_cycle(cycle + 2);
    end

    // Two SE rises during one read make one read
    start = cycle + 2;
    expect_read(start, start);
    pulse_se(start, 20e3);
    expect_read(start + 2, start + read_cycles);
    pulse_se(start + 2, 40e3);
    pulse_se(start + read_cycles - 1, 80e3);
    poll("two requests during a read", start + read_cycles - 1, start + read_cycles, 80e3,
         start + 2 * read_cycles, 1'b1, seen);
    check_one_start("two requests during a read", start + 1, start + read_cycles);
    wait_cycle(cycle + 3);
    check_now();

    // SE raised during the reset wait
    // Rising edges are counted from the release, and the last request, after rising edge
    // RESET_WAIT + 1, is the read bench's first read.
    $display("SE raised during the reset wait");
    reset_offsets = '{1, reset_wait / 2, reset_wait - 1, reset_wait};
    foreach (reset_offsets[step]) begin
      wait_cycle(cycle + 1);
      #2.0;
      assert_reset("reset before a request in the wait");
      if (step == 0) begin
        // Decode and VALID in reset
        forced_t = 3'b000;
        forced_done = 3'b111;
        force dut.T = forced_t;
        force dut.DONE = forced_done;
        for (int value = 0; value < 8; value++) begin
          forced_t = 3'(value);
          #(SETTLE);
          if (D !== 2'b00) fail("D in reset", $sformatf("T forced to %b gives D = %b in reset", forced_t, D));
          if (VALID !== 1'b0) fail("VALID in reset", $sformatf("VALID %b with DONE forced to 111", VALID));
        end
        forced_done = 3'b000;
        #(SETTLE);
        release dut.T;
        release dut.DONE;
      end
      wait_cycle(cycle + 2);
      release_reset("release before a request in the wait", first_idle);
      request = first_idle - reset_wait + reset_offsets[step];
      host_read($sformatf("request after rising edge %0d of %0d after release", reset_offsets[step] + 1,
                          reset_wait + 1), request, first_idle, levels[step]);
      check_one_start($sformatf("request after rising edge %0d after release", reset_offsets[step] + 1),
                      first_idle - reset_wait, first_idle);
      wait_cycle(cycle + 2);
    end
    check_now();

    // Reset in the middle of a read
    // A reset in PRECHARGE comes before SE falls, so the pulse runs beside it.
    $display("reset in the middle of a read");
    foreach (phase_cycles[phase]) begin
      start = cycle + 2;
      expect_read(start, start);
      fork
        pulse_se(start, levels[phase % 4]);
        begin
          wait_until(edge_time(start + phase_cycles[phase]) + phase_delays[phase]);
          assert_reset($sformatf("reset %s", phase_names[phase]));
        end
      join
      wait_cycle(cycle + 3);
      release_reset($sformatf("release after a reset %s", phase_names[phase]), first_idle);
      host_read($sformatf("first read after a reset %s", phase_names[phase]), first_idle, first_idle,
                levels[3 - phase % 4]);
      wait_cycle(cycle + 2);
    end
    check_now();

    // Every read started once
    if (starts_between(1, checked_through) != reads)
      fail("read count", $sformatf("%0d read starts in the whole run, expected %0d",
                                   starts_between(1, checked_through), reads));
    $display("%0d reads, %0d resets, %0d half cycles checked", reads, resets, checked_through + 1);
    finish_bench();
  end

endmodule
