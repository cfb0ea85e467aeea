// Model read bench
//
// Reads the cells listed in the case file on the schedule of the transistor read bench:
// CLK rising at 2.5 ns + k x 5 ns, RST_N released at 7.85 ns, SE rising at
// 112.8 ns + n x 30 ns for one cycle. Each case line holds a cell resistance in Ohm and
// the three threshold offsets in A. One line per read is printed:
//   read N resistance R code C access_ns A latch_valid_ns L ab1_mv X ab2_mv Y ab3_mv Z idd_ua I
// The parameter override list comes from +define+MODEL_PARAMETERS or model_parameters.svh.

`timescale 1ns / 1ps
`ifdef MODEL_PARAMETER_FILE
`include "model_parameters.svh"
`endif
`ifndef MODEL_PARAMETERS
`define MODEL_PARAMETERS
`endif

module model_tb;

  localparam real CLOCK_PERIOD = 5.0;
  localparam real RESET_RELEASE = 7.85;
  localparam real FIRST_READ = 112.8;
  localparam real READ_PERIOD = 30.0;
  localparam int MAX_READS = 100000;

  logic CLK = 1'b0, RST_N = 1'b0, SE = 1'b0;
  logic WLEN, VALID;
  logic [1:0] D;
  real resistance = 20e3;

  read_path_model #(`MODEL_PARAMETERS) dut (
      .CLK(CLK), .RST_N(RST_N), .SE(SE), .cell_resistance(resistance),
      .WLEN(WLEN), .D(D), .VALID(VALID)
  );

  // Clock and reset
  initial begin
    #(CLOCK_PERIOD / 2) CLK = 1'b1;
    forever #(CLOCK_PERIOD / 2) CLK = ~CLK;
  end

  initial #(RESET_RELEASE) RST_N = 1'b1;

  // Supply charge, integrated between changes of the supply current
  real charge = 0.0, last_change = 0.0, last_current = 0.0;
  always @(dut.supply_current) begin
    charge = charge + last_current * ($realtime - last_change);
    last_change = $realtime;
    last_current = dut.supply_current;
  end

  function automatic real charge_now();
    return charge + last_current * ($realtime - last_change);
  endfunction

  // One read per case line
  string case_file;
  integer cases, status, number, code;
  real offset_1, offset_2, offset_3, start, latch_time, valid_time, read_charge;
  real ab_1, ab_2, ab_3;

  initial begin
    if (!$value$plusargs("cases=%s", case_file)) begin
      $display("model_tb: no +cases=FILE given");
      $fatal(1);
    end
    cases = $fopen(case_file, "r");
    if (cases == 0) begin
      $display("model_tb: cannot open %s", case_file);
      $fatal(1);
    end
    #(FIRST_READ);
    number = 0;
    while (!$feof(cases) && number < MAX_READS) begin
      status = $fscanf(cases, "%f %f %f %f\n", resistance, offset_1, offset_2, offset_3);
      if (status != 4) begin
        if (!$feof(cases)) begin
          $display("model_tb: case line %0d is not four numbers", number + 1);
          $fatal(1);
        end
        break;
      end
      number = number + 1;
      dut.offset_current_1 = offset_1;
      dut.offset_current_2 = offset_2;
      dut.offset_current_3 = offset_3;
      start = $realtime;
      read_charge = charge_now();
      latch_time = -1.0;
      valid_time = -1.0;
      code = -1;
      SE = 1'b1;
      fork
        begin : watch
          @(posedge dut.LATCH) latch_time = $realtime;
          #0.001;
          ab_1 = 1e3 * (dut.node_a_1 - dut.node_b_1);
          ab_2 = 1e3 * (dut.node_a_2 - dut.node_b_2);
          ab_3 = 1e3 * (dut.node_a_3 - dut.node_b_3);
          @(posedge VALID) valid_time = $realtime;
          code = D;
        end
      join_none
      #(CLOCK_PERIOD) SE = 1'b0;
      #(READ_PERIOD - CLOCK_PERIOD);
      disable watch;
      if (valid_time < 0.0)
        $display("read %0d resistance %.6e code none", number, resistance);
      else
        $display("read %0d resistance %.6e code %0d access_ns %.4f latch_valid_ns %.4f ab1_mv %.3f ab2_mv %.3f ab3_mv %.3f idd_ua %.3f",
                 number, resistance, code, valid_time - start, valid_time - latch_time, ab_1, ab_2, ab_3,
                 1e6 * (charge_now() - read_charge) / READ_PERIOD);
    end
    $display("reads %0d", number);
    $finish;
  end

endmodule
