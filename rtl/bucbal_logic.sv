// Bucbal channel logic.
// The asynchronous requests (TRIG, CAL, TRIM_LOAD) pass two-flop synchronisers, and TRIG and CAL
// are reduced to one-cycle pulses on their rising edges. A trigger with AMP at zero asks for
// nothing and is dropped here. Reset is asserted asynchronously and released on a clock edge, and
// the sequencer then runs the start-up calibration, unless TRIM_LOAD is held through the release of
// reset to load a stored code in its place. FORCED, the analog side's safe-state force shifted down
// to VDDL, is caught asynchronously so that a force shorter than a clock period is still seen.
module bucbal_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       trig,
    input  logic [6:0] amp,
    input  logic       cal,
    input  logic       trim_load,
    input  logic [4:0] trim,
    input  logic       comparator,
    input  logic       forced,

    output logic [6:0] source_on,
    output logic       sink_on,
    output logic       ota_on,
    output logic       sample,
    output logic       source_to_a,
    output logic       b_to_sink,
    output logic       supply_to_b,
    output logic       a_to_sink,
    output logic       short_open,
    output logic       source_to_sink,
    output logic       dump,
    output logic       replica,
    output logic [3:0] mag,
    output logic       add,
    output logic       remove,
    output logic       integrate,
    output logic       reset,
    output logic       comparator_on,
    output logic       strobe,
    output logic       busy,
    output logic       cal_done,
    output logic       missed,
    output logic       fault,
    output logic [4:0] trim_out
);

  // Reset release

  logic [1:0] reset_chain;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_chain <= '0;
    else reset_chain <= {reset_chain[0], 1'b1};
  end

  assign reset_n = reset_chain[1];

  // Force catcher

  // Set while FORCED is high and cleared by the first clock edge after it falls, so the
  // synchroniser below samples it at least once.
  logic force_caught;

  always_ff @(posedge clk or posedge forced) begin
    if (forced) force_caught <= 1'b1;
    else force_caught <= 1'b0;
  end

  // Request synchronisers

  logic trig_sync, cal_sync, trim_load_sync, forced_sync;

  // The synchronisers leave reset with RST_N itself, so a TRIM_LOAD held through the release of
  // reset is already seen in the sequencer's first cycle, ahead of the start-up calibration.
  bucbal_sync #(
      .WIDTH(4)
  ) requests (
      .clk    (clk),
      .reset_n(rst_n),
      .in     ({trig, cal, trim_load, force_caught}),
      .out    ({trig_sync, cal_sync, trim_load_sync, forced_sync})
  );

  // Rising edges

  logic trig_last, cal_last;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      trig_last <= 1'b0;
      cal_last  <= 1'b0;
    end else begin
      trig_last <= trig_sync;
      cal_last  <= cal_sync;
    end
  end

  logic trigger, calibrate;

  assign trigger   = trig_sync & ~trig_last & (amp != '0);
  assign calibrate = cal_sync & ~cal_last;

  bucbal_sequencer sequencer (
      .clk             (clk),
      .reset_n         (reset_n),
      .trigger         (trigger),
      .calibrate       (calibrate),
      .trim_load       (trim_load_sync),
      .trim_in         (trim),
      .amplitude_in    (amp),
      .comparator      (comparator),
      .forced          (forced_sync),
      .source_on       (source_on),
      .sink_on         (sink_on),
      .ota_on          (ota_on),
      .sample          (sample),
      .source_to_a     (source_to_a),
      .b_to_sink       (b_to_sink),
      .supply_to_b     (supply_to_b),
      .a_to_sink       (a_to_sink),
      .short_open      (short_open),
      .source_to_sink  (source_to_sink),
      .dump            (dump),
      .replica         (replica),
      .magnitude       (mag),
      .add             (add),
      .remove          (remove),
      .integrate       (integrate),
      .integrator_reset(reset),
      .comparator_on   (comparator_on),
      .strobe          (strobe),
      .busy            (busy),
      .calibration_done(cal_done),
      .missed          (missed),
      .fault           (fault),
      .trim_out        (trim_out)
  );

endmodule
