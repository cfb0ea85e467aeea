// Read path real-number model
//
// The analog read path as equations, around the real read sequencer. Times are in ns,
// currents in A, voltages in V and capacitances in F. The defaults are round figures of
// the drawn design at tt; the model bench overrides them with figures from block
// simulations at its corner.
//
//   cell      I = (VREF + CLAMP_ERROR + CLAMP_SLOPE * I) / (R + SELECT_RESISTANCE)
//   column    I + IDLE_CURRENT, the clamp's standing current, flows in the mirror diode
//   mirror    i(t) = G I + (P - G I) exp(-t / tau), t from PRECHARGE falling,
//             P = PREBIAS_CURRENT + PREBIAS_SLOPE * I,
//             tau = TAU_AT_REFERENCE * (I / TAU_REFERENCE_CURRENT) ^ -TAU_EXPONENT
//   node      V = integral of i from HOLD falling to LATCH rising, over C_k
//   decision  T_k = (V_A - V_B - VOS_k < 0), after DECISION_TIME + DECISION_SLOPE * ln(1 V / |dV|)
//   logic     each of the RTL's outputs reaches the analog blocks its own rise or fall delay
//             after the CLK edge that moves it, and VALID leaves VALID_DELAY after its last input
//   supply    IDD = QUIESCENT + SEQUENCER + (1 + 3 G) (sum of the four column currents) while WLEN

`timescale 1ns / 1ps

module read_path_model #(
    // clamp and select device
    parameter real VREF = 0.2,
    parameter real CLAMP_ERROR = 0.0,
    parameter real CLAMP_SLOPE = 0.0,
    parameter real SELECT_RESISTANCE = 1.0e3,
    parameter real REFERENCE_1 = 13.3e3,
    parameter real REFERENCE_2 = 26.7e3,
    parameter real REFERENCE_3 = 53.3e3,
    // column mirror
    parameter real MIRROR_GAIN = 1.0,
    parameter real PREBIAS_CURRENT = 3.75e-6,
    parameter real PREBIAS_SLOPE = 0.0,
    parameter real TAU_AT_REFERENCE = 2.0,
    parameter real TAU_REFERENCE_CURRENT = 3.75e-6,
    parameter real TAU_EXPONENT = 0.5,
    // integrating nodes
    parameter real CAPACITANCE_1 = 170e-15,
    parameter real CAPACITANCE_2 = 85e-15,
    parameter real CAPACITANCE_3 = 42e-15,
    parameter real NODE_CEILING = 1.2,
    // comparators
    parameter real DECISION_TIME = 1.5,
    parameter real DECISION_SLOPE = 0.15,
    parameter real DECISION_FLOOR = 0.5,
    parameter real VOS_1 = 0.0,
    parameter real VOS_2 = 0.0,
    parameter real VOS_3 = 0.0,
    parameter real DONE_RESET_DELAY = 0.3,
    // synthesised sequencer, in ns
    parameter real WLEN_RISE_DELAY = 0.0,
    parameter real WLEN_FALL_DELAY = 0.0,
    parameter real PRECHARGE_RISE_DELAY = 0.0,
    parameter real PRECHARGE_FALL_DELAY = 0.0,
    parameter real HOLD_RISE_DELAY = 0.0,
    parameter real HOLD_FALL_DELAY = 0.0,
    parameter real LATCH_RISE_DELAY = 0.0,
    parameter real LATCH_FALL_DELAY = 0.0,
    parameter real VALID_DELAY = 0.0,
    // supply current
    parameter real QUIESCENT_CURRENT = 150e-6,
    parameter real SEQUENCER_CURRENT = 70e-6,
    parameter real IDLE_CURRENT = 0.3e-6
) (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       SE,
    input  real        cell_resistance,
    output logic       WLEN,
    output logic [1:0] D,
    output logic       VALID
);

  // Sequencer, the RTL itself
  logic PRECHARGE, HOLD, LATCH;
  logic [3:1] T, DONE;
  logic wlen_logic, precharge_logic, hold_logic, latch_logic, valid_logic;

  read_sequencer sequencer (
      .CLK(CLK), .RST_N(RST_N), .SE(SE), .T(T), .DONE(DONE),
      .WLEN(wlen_logic), .PRECHARGE(precharge_logic), .HOLD(hold_logic), .LATCH(latch_logic),
      .D(D), .VALID(valid_logic)
  );

  // Delays of the synthesised cells
  // WLEN and PRECHARGE move at the falling CLK edge, through the clock inverter, and each
  // edge of an output has its own delay.
  assign #(WLEN_RISE_DELAY, WLEN_FALL_DELAY) WLEN = wlen_logic;
  assign #(PRECHARGE_RISE_DELAY, PRECHARGE_FALL_DELAY) PRECHARGE = precharge_logic;
  assign #(HOLD_RISE_DELAY, HOLD_FALL_DELAY) HOLD = hold_logic;
  assign #(LATCH_RISE_DELAY, LATCH_FALL_DELAY) LATCH = latch_logic;
  assign #(VALID_DELAY) VALID = valid_logic;

  // Threshold offsets referred to the cell current, set by a bench for spread runs
  real offset_current_1 = 0.0;
  real offset_current_2 = 0.0;
  real offset_current_3 = 0.0;

  // Observables
  real cell_current, reference_current_1, reference_current_2, reference_current_3;
  real node_a_1, node_a_2, node_a_3, node_b_1, node_b_2, node_b_3;
  real difference_1, difference_2, difference_3;
  real supply_current;
  real precharge_fall, hold_fall, latch_rise;

  // Column current through clamp, select device and cell
  function automatic real column_current(input real resistance);
    return (VREF + CLAMP_ERROR) / (resistance + SELECT_RESISTANCE - CLAMP_SLOPE) + IDLE_CURRENT;
  endfunction

  // Mirror time constant at a current
  function automatic real mirror_tau(input real current);
    return TAU_AT_REFERENCE * (current / TAU_REFERENCE_CURRENT) ** (-TAU_EXPONENT);
  endfunction

  // Charge of one copy from HOLD falling to LATCH rising
  function automatic real copy_charge(input real current);
    real final_copy, prebias, tau, start, stop;
    final_copy = MIRROR_GAIN * current;
    prebias = PREBIAS_CURRENT + PREBIAS_SLOPE * current;
    tau = mirror_tau(current);
    start = hold_fall - precharge_fall;
    stop = latch_rise - precharge_fall;
    return 1e-9 * (final_copy * (stop - start) +
        (prebias - final_copy) * tau * ($exp(-start / tau) - $exp(-stop / tau)));
  endfunction

  function automatic real node_voltage(input real charge, input real capacitance);
    real voltage;
    voltage = charge / capacitance;
    return voltage > NODE_CEILING ? NODE_CEILING : (voltage < 0.0 ? 0.0 : voltage);
  endfunction

  // Regeneration time for an input difference
  function automatic real decision_delay(input real difference);
    real magnitude, delay;
    magnitude = difference < 0.0 ? -difference : difference;
    if (magnitude < 1e-6) magnitude = 1e-6;
    delay = DECISION_TIME + DECISION_SLOPE * $ln(1.0 / magnitude);
    return delay < DECISION_FLOOR ? DECISION_FLOOR : delay;
  endfunction

  // Column currents while the word lines are on
  initial begin
    cell_current = 0.0;
    reference_current_1 = 0.0;
    reference_current_2 = 0.0;
    reference_current_3 = 0.0;
    precharge_fall = 0.0;
    hold_fall = 0.0;
    latch_rise = 0.0;
  end

  always @(posedge WLEN) begin
    cell_current = column_current(cell_resistance);
    reference_current_1 = column_current(REFERENCE_1);
    reference_current_2 = column_current(REFERENCE_2);
    reference_current_3 = column_current(REFERENCE_3);
  end

  // Phase times of the read
  always @(negedge PRECHARGE) precharge_fall = $realtime;
  always @(negedge HOLD) hold_fall = $realtime;

  // Comparators
  // The SR latches power up at 0 in the model. The drawn latches power up at random, which
  // the sequencer hides by forcing D to 0 in reset.
  initial begin
    T = 3'b000;
    DONE = 3'b000;
  end

  task automatic decide(input int k, input real difference);
    #(decision_delay(difference));
    if (LATCH) begin
      T[k] = difference < 0.0;
      DONE[k] = 1'b1;
    end
  endtask

  // Integration until LATCH, then the decisions
  // A threshold offset moves the trip point up, so it is taken off the data copy.
  always @(posedge LATCH) begin
    latch_rise = $realtime;
    node_a_1 = node_voltage(copy_charge(cell_current - offset_current_1), CAPACITANCE_1);
    node_a_2 = node_voltage(copy_charge(cell_current - offset_current_2), CAPACITANCE_2);
    node_a_3 = node_voltage(copy_charge(cell_current - offset_current_3), CAPACITANCE_3);
    node_b_1 = node_voltage(copy_charge(reference_current_1), CAPACITANCE_1);
    node_b_2 = node_voltage(copy_charge(reference_current_2), CAPACITANCE_2);
    node_b_3 = node_voltage(copy_charge(reference_current_3), CAPACITANCE_3);
    difference_1 = node_a_1 - node_b_1 - VOS_1;
    difference_2 = node_a_2 - node_b_2 - VOS_2;
    difference_3 = node_a_3 - node_b_3 - VOS_3;
    fork
      decide(1, difference_1);
      decide(2, difference_2);
      decide(3, difference_3);
    join_none
  end

  always @(negedge LATCH) begin : release_done
    #(DONE_RESET_DELAY);
    if (!LATCH) DONE = 3'b000;
  end

  // Supply current
  always @* begin
    if (WLEN)
      supply_current = QUIESCENT_CURRENT + SEQUENCER_CURRENT + (1.0 + 3.0 * MIRROR_GAIN) *
          (cell_current + reference_current_1 + reference_current_2 + reference_current_3);
    else
      supply_current = QUIESCENT_CURRENT + SEQUENCER_CURRENT + 4.0 * (1.0 + 3.0 * MIRROR_GAIN) * IDLE_CURRENT;
  end

endmodule
