// Reset test of bucbal_logic: no output may be unknown from reset onwards
`timescale 1ns / 1ps

module reset_tb;

  localparam int PERIOD = 4000;
  localparam int DRIVE = PERIOD * 3 / 8;
  localparam int REPORT_LIMIT = 10;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       trig = 1'b0;
  logic [6:0] amp = 7'd0;
  logic       cal = 1'b0;
  logic       trim_load = 1'b0;
  logic [4:0] trim = 5'd0;
  logic       comparator = 1'b0;
  logic       forced = 1'b0;

  logic [6:0] source_on;
  logic sink_on, ota_on, sample, source_to_a, b_to_sink, supply_to_b, a_to_sink, short_open;
  logic source_to_sink, dump, replica, add, remove, integrate, reset, comparator_on, strobe;
  logic [3:0] mag;
  logic busy, cal_done, missed, fault;
  logic [4:0] trim_out;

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

  always #(PERIOD / 2) clk = ~clk;

  // Sampling

  int unknown = 0;
  int samples = 0;
  int checks = 0;
  bit sampling = 1'b0;

  task automatic check(input string name, input logic [6:0] value);
    checks++;
    if ($isunknown(value)) begin
      unknown++;
      if (unknown <= REPORT_LIMIT) $display("unknown %s at %0.3f us: %b", name, $realtime / 1000.0, value);
    end
  endtask

  task automatic check_all();
    samples++;
    check("SOURCE_ON", source_on);
    check("SINK_ON", {6'd0, sink_on});
    check("OTA_ON", {6'd0, ota_on});
    check("SAMPLE", {6'd0, sample});
    check("SOURCE_TO_A", {6'd0, source_to_a});
    check("B_TO_SINK", {6'd0, b_to_sink});
    check("SUPPLY_TO_B", {6'd0, supply_to_b});
    check("A_TO_SINK", {6'd0, a_to_sink});
    check("SHORT_OPEN", {6'd0, short_open});
    check("SOURCE_TO_SINK", {6'd0, source_to_sink});
    check("DUMP", {6'd0, dump});
    check("REPLICA", {6'd0, replica});
    check("MAG", {3'd0, mag});
    check("ADD", {6'd0, add});
    check("REMOVE", {6'd0, remove});
    check("INTEGRATE", {6'd0, integrate});
    check("RESET", {6'd0, reset});
    check("COMPARATOR_ON", {6'd0, comparator_on});
    check("STROBE", {6'd0, strobe});
    check("BUSY", {6'd0, busy});
    check("CAL_DONE", {6'd0, cal_done});
    check("MISSED", {6'd0, missed});
    check("FAULT", {6'd0, fault});
    check("TRIM_OUT", {2'd0, trim_out});
  endtask

  // both halves of every cycle, so that the negedge flops are seen too
  always @(posedge clk) begin
    #(PERIOD / 4);
    if (sampling) check_all();
    #(PERIOD / 2);
    if (sampling) check_all();
  end

  // the comparator answers each strobe with a known level
  always @(posedge strobe) comparator <= ~comparator;

  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
    #(DRIVE);
  endtask

  initial begin
    #(PERIOD / 8);
    rst_n = 1'b0;
    #(PERIOD / 16);
    sampling = 1'b1;
    check_all();

    cycles(8);
    rst_n = 1'b1;

    // start-up calibration, then a pulse, a CAL, a stored code and a short force
    cycles(140);
    amp  = 7'd100;
    trig = 1'b1;
    cycles(3);
    trig = 1'b0;
    cycles(30);
    cal = 1'b1;
    cycles(3);
    cal = 1'b0;
    cycles(140);
    trim = 5'b01111;
    trim_load = 1'b1;
    cycles(3);
    trim_load = 1'b0;
    amp  = 7'd1;
    trig = 1'b1;
    cycles(3);
    trig = 1'b0;
    cycles(8);
    forced = 1'b1;
    #(PERIOD / 16);
    forced = 1'b0;
    cycles(30);

    if (samples == 0) $fatal(1, "no output was sampled");
    $display("reset test: %0d output values read at %0d sample points", checks, samples);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

  initial begin
    #(64'd10_000_000);
    $fatal(1, "reset test ran past its time limit");
  end

endmodule
