// Gate-level activity of the routed logic for its power estimate: the channel bench's sequence
`timescale 1ns / 1ps

module activity_tb;

  localparam int PERIOD = 4000;
  localparam int RESET_RELEASE = 10_000;
  localparam int AMPLITUDE_SET = 545_000;
  localparam int FIRST_TRIGGER = 560_000;
  localparam int PULSE_PERIOD = 1_000_000;
  localparam int TRIGGER_LENGTH = 8_000;
  localparam int TIME_LIMIT = 3_000_000;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       trig = 1'b0;
  logic [6:0] amp = 7'd0;
  logic       cal = 1'b0;
  logic       trim_load = 1'b0;
  logic [4:0] trim = 5'd0;
  logic       comparator = 1'b0;
  logic       forced = 1'b0;

  wire [6:0] source_on;
  wire sink_on, ota_on, sample, source_to_a, b_to_sink, supply_to_b, a_to_sink, short_open;
  wire source_to_sink, dump, replica, add, remove, integrate, reset, comparator_on, strobe;
  wire [3:0] mag;
  wire busy, cal_done, missed, fault;
  wire [4:0] trim_out;

  bucbal_logic dut (
      .clk           (clk),
      .rst_n         (rst_n),
      .trig          (trig),
      .amp           (amp),
      .cal           (cal),
      .trim_load     (trim_load),
      .trim          (trim),
      .comparator    (comparator),
      .forced        (forced),
      .source_on     (source_on),
      .sink_on       (sink_on),
      .ota_on        (ota_on),
      .sample        (sample),
      .source_to_a   (source_to_a),
      .b_to_sink     (b_to_sink),
      .supply_to_b   (supply_to_b),
      .a_to_sink     (a_to_sink),
      .short_open    (short_open),
      .source_to_sink(source_to_sink),
      .dump          (dump),
      .replica       (replica),
      .mag           (mag),
      .add           (add),
      .remove        (remove),
      .integrate     (integrate),
      .reset         (reset),
      .comparator_on (comparator_on),
      .strobe        (strobe),
      .busy          (busy),
      .cal_done      (cal_done),
      .missed        (missed),
      .fault         (fault),
      .trim_out      (trim_out)
  );

  // 250 kHz, rising 2 us into the run as in the channel fixture
  initial begin
    #(PERIOD / 2);
    forever begin
      clk = 1'b1;
      #(PERIOD / 2) clk = 1'b0;
      #(PERIOD / 2);
    end
  end

  // Comparator
  // The channel's residual is negative and under one trim step, so C_int falls with the trim off
  // and rises with any remove trial, and the calibration ends at trim 0.
  always @(posedge strobe) comparator <= remove;

  // Requests
  initial begin
    #RESET_RELEASE rst_n = 1'b1;
    #(AMPLITUDE_SET - RESET_RELEASE) amp = 7'd127;
    #(FIRST_TRIGGER - AMPLITUDE_SET);
    repeat (2) begin
      trig = 1'b1;
      #TRIGGER_LENGTH trig = 1'b0;
      #(PULSE_PERIOD - TRIGGER_LENGTH);
    end
  end

  // Dump window
  // period: from the second pulse's BUSY rise for one pulse period, as the channel's power row.
  // calibration: from the release of reset to CAL_DONE.
  string window, file;
  time   opened;

  initial begin
    if (!$value$plusargs("window=%s", window) || !$value$plusargs("vcd=%s", file)) begin
      $display("error: +window=period|calibration and +vcd=FILE are needed");
      $fatal(1);
    end
    if (window == "period") begin
      wait (cal_done);
      repeat (2) @(posedge busy);
    end else if (window == "calibration") begin
      @(posedge rst_n);
    end else begin
      $display("error: unknown window %s", window);
      $fatal(1);
    end
    opened = $time;
    $dumpfile(file);
    $dumpvars(2, dut);
    if (window == "period") #PULSE_PERIOD;
    else @(posedge cal_done);
    $dumpflush;
    $display("window = %s from %0.3f us to %0.3f us, trim_out = %0d", window, opened / 1000.0, $time / 1000.0,
             trim_out);
    $finish;
  end

  initial begin
    #TIME_LIMIT;
    $display("error: the %s window never closed", window);
    $fatal(1);
  end

endmodule
