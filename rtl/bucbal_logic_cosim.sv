// Bucbal logic packed into one input and one output vector for d_cosim
module bucbal_logic_cosim (
    input  logic [18:0] inputs,
    output logic [31:0] outputs
);

  logic [6:0] source_on;
  logic [3:0] mag;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [4:0] trim_out;
  logic a_to_sink;
  /* verilator lint_on UNUSEDSIGNAL */
  logic busy, cal_done, missed, fault;
  logic sink_on, ota_on, sample, source_to_a, b_to_sink, supply_to_b, short_open;
  logic source_to_sink, dump, replica, add, remove, integrate, reset, comparator_on, strobe;

  bucbal_logic logic_core (
      .clk           (inputs[18]),
      .rst_n         (inputs[17]),
      .trig          (inputs[16]),
      .amp           (inputs[15:9]),
      .cal           (inputs[8]),
      .trim_load     (inputs[7]),
      .trim          (inputs[6:2]),
      .comparator    (inputs[1]),
      .forced        (inputs[0]),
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

  // d_cosim reads at most 32 output bits, because its Verilator shim tests each bit with a 32-bit
  // shift. A_TO_SINK has exactly the timing of SUPPLY_TO_B, so one bit carries both, and
  // TRIM_OUT[3:0] is read from the MAG bits, which differ from the register only while a code-1
  // pulse caps a remove trim.
  assign outputs = {
    source_on,
    sink_on,
    ota_on,
    sample,
    source_to_a,
    b_to_sink,
    supply_to_b,
    short_open,
    source_to_sink,
    dump,
    replica,
    mag,
    add,
    remove,
    integrate,
    reset,
    comparator_on,
    strobe,
    busy,
    cal_done,
    missed,
    fault,
    trim_out[4]
  };

endmodule
