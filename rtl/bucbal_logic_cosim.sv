// Bucbal logic packed into one input and one output vector for d_cosim
module bucbal_logic_cosim (
    input  logic [17:0] inputs,
    output logic [31:0] outputs
);

  logic [6:0] source_on;
  logic [3:0] mag;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [4:0] trim_out;
  /* verilator lint_on UNUSEDSIGNAL */
  logic sink_on, ota_on, sample, source_to_a, b_to_sink, supply_to_b, a_to_sink, short_open;
  logic source_to_sink, dump, replica, add, remove, integrate, reset, comparator_on, strobe;
  logic busy, cal_done, missed;

  bucbal_logic logic_core (
      .clk           (inputs[17]),
      .rst_n         (inputs[16]),
      .trig          (inputs[15]),
      .amp           (inputs[14:8]),
      .cal           (inputs[7]),
      .trim_load     (inputs[6]),
      .trim          (inputs[5:1]),
      .comparator    (inputs[0]),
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
      .trim_out      (trim_out)
  );

  // d_cosim reads at most 32 output bits, because its Verilator shim tests each bit with a
  // 32-bit shift. TRIM_OUT[3:0] is the same register as MAG, so only TRIM_OUT[4] travels here
  // and the subcircuit feeds the TRIM_OUT[3:0] pins from the MAG bits.
  assign outputs = {
    source_on,
    sink_on,
    ota_on,
    sample,
    source_to_a,
    b_to_sink,
    supply_to_b,
    a_to_sink,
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
    trim_out[4]
  };

endmodule
