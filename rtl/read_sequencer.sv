// Read sequencer

module read_sequencer #(
    parameter int PRECHARGE_CYCLES = 1,
    parameter int HOLD_CYCLES = 2,
    parameter int LATCH_CYCLES = 3,
    parameter int WLEN_CYCLES = 4,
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
  if (PRECHARGE_CYCLES < 1 || PRECHARGE_CYCLES > WLEN_CYCLES ||
      HOLD_CYCLES < 1 || HOLD_CYCLES >= WLEN_CYCLES ||
      LATCH_CYCLES < 1 || LATCH_CYCLES > WLEN_CYCLES ||
      WLEN_CYCLES >= READ_CYCLES || RESET_WAIT < 1) begin : schedule_check
    $error("read_sequencer: cycle parameters out of order");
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
  // An SE rise sampled from the third edge after reset release on is never
  // dropped; the two edges before it still hold the synchroniser in reset. One
  // sampled while the sequencer is busy (in the reset wait, or in cycles 1 to
  // READ_CYCLES - 1 of a read) is held as pending, and its read starts at the
  // first idle edge, so reads start at least READ_CYCLES apart. Several rises
  // while busy make one read.
  logic se_previous;
  logic pending;
  logic [COUNT_BITS-1:0] count;
  logic request, idle, start;

  assign request = SE & ~se_previous;
  assign idle = count == '0;
  assign start = idle & (request | pending);

  // Compute the next output states
  // At edge k of a read (k >= 1) the count still holds READ_CYCLES - k. LATCH
  // is held low from the edge that samples a rise until that read decides, so
  // VALID never shows a code older than the last request.
  logic wlen_next, precharge_next, hold_next, latch_next;

  assign wlen_next = start | (WLEN & count != COUNT_BITS'(READ_CYCLES - WLEN_CYCLES));
  assign precharge_next = start |
      (PRECHARGE & count != COUNT_BITS'(READ_CYCLES - PRECHARGE_CYCLES));
  assign hold_next = start | ~wlen_next |
      (HOLD & count != COUNT_BITS'(READ_CYCLES - HOLD_CYCLES));
  assign latch_next = ~(request | pending) &
      (LATCH | (WLEN & count == COUNT_BITS'(READ_CYCLES - LATCH_CYCLES)));

  // Step the sequence
  // The first read can start at the (RESET_WAIT + 2)th rising CLK edge that
  // samples RST_N high. Edges 1 and 2 release the synchroniser, and the wait
  // count runs down from RESET_WAIT - 1 to 0 over edges 3 to RESET_WAIT + 1.
  // SE already high at edge 3 counts as a rise.
  always_ff @(posedge CLK or negedge sync_reset_n) begin
    if (!sync_reset_n) begin
      se_previous <= 1'b0;
      pending <= 1'b0;
      count <= COUNT_BITS'(RESET_WAIT - 1);
      WLEN <= 1'b0;
      PRECHARGE <= 1'b0;
      HOLD <= 1'b1;
      LATCH <= 1'b0;
    end else begin
      se_previous <= SE;
      pending <= (request | pending) & ~idle;
      if (start) count <= COUNT_BITS'(READ_CYCLES - 1);
      else if (!idle) count <= count - 1'b1;
      WLEN <= wlen_next;
      PRECHARGE <= precharge_next;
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
