// Read sequencer

module read_sequencer #(
    // Instants of a read, in edges of one sense after the falling CLK edge that starts it:
    // HOLD falls and LATCH rises at rising edges, and WLEN falls at a falling edge.
    // PRECHARGE falls at the first falling edge, and HOLD rises at the rising edge after
    // WLEN falls.
    parameter int HOLD_EDGE = 3,
    parameter int LATCH_EDGE = 4,
    parameter int WLEN_EDGE = 5,
    // Shortest read period and reset wait, in cycles
    parameter int READ_CYCLES = 6,
    parameter int RESET_WAIT = 20
) (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       SE,
    input  logic [3:1] T,
    input  logic [3:1] DONE,
    output logic       WLEN,
    output logic       PRECHARGE,
    output logic       HOLD,
    output logic       LATCH,
    output logic [1:0] D,
    output logic       VALID
);

  localparam int COUNT_MAX = RESET_WAIT > READ_CYCLES ? RESET_WAIT - 1 : READ_CYCLES - 1;
  localparam int COUNT_BITS = $clog2(COUNT_MAX + 1);

  // Check the schedule
  if (HOLD_EDGE < 2 || HOLD_EDGE > WLEN_EDGE ||
      LATCH_EDGE < 2 || LATCH_EDGE > WLEN_EDGE ||
      WLEN_EDGE >= READ_CYCLES || RESET_WAIT < 1) begin : schedule_check
    $error("read_sequencer: edge parameters out of order");
  end

  // Synchronise the reset release
  logic [1:0] reset_synchroniser;
  logic sync_reset_n;

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) reset_synchroniser <= 2'b00;
    else reset_synchroniser <= {reset_synchroniser[0], 1'b1};
  end

  assign sync_reset_n = reset_synchroniser[1];

  // Detect and queue requests
  // SE is sampled on the falling CLK edge. An SE rise sampled from the first falling edge
  // after the synchroniser's release on is never dropped. One sampled while the sequencer
  // is busy (in the reset wait, or at falling edges 1 to READ_CYCLES - 1 of a read) is held
  // as pending, and its read starts at the first idle falling edge, so reads start at least
  // READ_CYCLES apart. Several rises while busy make one read.
  logic se_previous;
  logic pending;
  logic [COUNT_BITS-1:0] count;
  logic request, idle, start;

  assign request = SE & ~se_previous;
  assign idle = count == '0;
  assign start = idle & (request | pending);

  // Step the falling-edge stages
  // At falling edge k of a read (k >= 1) the count holds READ_CYCLES - k.
  always_ff @(negedge CLK or negedge sync_reset_n) begin
    if (!sync_reset_n) begin
      se_previous <= 1'b0;
      pending <= 1'b0;
      WLEN <= 1'b0;
      PRECHARGE <= 1'b0;
    end else begin
      se_previous <= SE;
      pending <= (request | pending) & ~idle;
      WLEN <= start | (WLEN & count != COUNT_BITS'(READ_CYCLES - WLEN_EDGE));
      PRECHARGE <= start;
    end
  end

  // Compute the next rising-edge states
  // At rising edge k of a read (k >= 2) the count still holds READ_CYCLES - k + 1. LATCH is
  // held low from the rising edge after a request is sampled, as a start or as pending,
  // until that read's LATCH edge, so VALID never shows a code older than the last request.
  logic hold_next, latch_next;

  assign hold_next = ~WLEN | (HOLD & count != COUNT_BITS'(READ_CYCLES - HOLD_EDGE + 1));
  assign latch_next = ~(PRECHARGE | pending) &
      (LATCH | (WLEN & count == COUNT_BITS'(READ_CYCLES - LATCH_EDGE + 1)));

  // Step the count and the rising-edge controls
  // The count loads at the one rising edge while PRECHARGE is high, the first of a read, so
  // the clock inverter drives only the four falling-edge flip-flops. The first read can
  // start at the falling edge after the (RESET_WAIT + 1)th rising CLK edge that samples
  // RST_N high. Rising edges 1 and 2 release the synchroniser, and the wait count runs down
  // from RESET_WAIT - 1 to 0 over rising edges 3 to RESET_WAIT + 1. SE already high at the
  // falling edge after rising edge 2 counts as a rise.
  always_ff @(posedge CLK or negedge sync_reset_n) begin
    if (!sync_reset_n) begin
      count <= COUNT_BITS'(RESET_WAIT - 1);
      HOLD <= 1'b1;
      LATCH <= 1'b0;
    end else begin
      if (PRECHARGE) count <= COUNT_BITS'(READ_CYCLES - 1);
      else if (!idle) count <= count - 1'b1;
      HOLD <= hold_next;
      LATCH <= latch_next;
    end
  end

  // Decode the thermometer code
  // D is forced to 0 in reset because the comparators' latches power up at random.
  assign D = sync_reset_n ? 2'(T[1]) + 2'(T[2]) + 2'(T[3]) : 2'b00;

  // Gate VALID with the decisions
  // VALID is not registered, so the access time measures the analog decision.
  assign VALID = LATCH & DONE[1] & DONE[2] & DONE[3];

endmodule
