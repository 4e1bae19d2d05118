// Pulse and calibration sequencer with the trim search.
// A posedge cycle counter steps through the 22 cycles of a pulse or the five 26-cycle steps of a
// calibration, and every control is registered from the next state so that it changes exactly on
// its clock edge. The half-cycle events (short release, sample open, comparator strobe) come from
// negedge flops. The search works in the trim register itself: the sign step sets TRIM[4] from the
// comparator, and each magnitude step sets its trial bit at the step's start and keeps it while the
// comparator agrees with the sign. When the analog side forces its safe state, a pulse ends at once in
// the short state, a calibration is dropped and starts again once the force has gone, and FAULT is set
// until the next CAL or reset.
module bucbal_sequencer (
    input  logic       clk,
    input  logic       reset_n,
    input  logic       trigger,
    input  logic       calibrate,
    input  logic       trim_load,
    input  logic [4:0] trim_in,
    input  logic [6:0] amplitude_in,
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
    output logic [3:0] magnitude,
    output logic       add,
    output logic       remove,
    output logic       integrate,
    output logic       integrator_reset,
    output logic       comparator_on,
    output logic       strobe,
    output logic       busy,
    output logic       calibration_done,
    output logic       missed,
    output logic       fault,
    output logic [4:0] trim_out
);

  typedef enum logic [1:0] {
    IDLE,
    PULSE,
    CALIBRATE
  } mode_t;

  localparam logic [4:0] PULSE_LAST = 5'd21;
  localparam logic [4:0] STEP_LAST = 5'd25;
  localparam logic [4:0] DECIDE = 5'd24;
  localparam logic [2:0] STEPS_LAST = 3'd4;
  localparam logic [6:0] CALIBRATION_CODE = 7'd127;

  // At code 1 the sink carries 0.5 uA, so more than six remove steps of about 44 nA would leave the
  // phase-2 stack under 0.2 uA. From code 2 on every magnitude fits.
  localparam logic [3:0] REMOVE_CAP_CODE1 = 4'd6;

  mode_t      mode, mode_next;
  logic [4:0] cycle, cycle_next;
  logic [2:0] step, step_next;
  logic [6:0] amplitude, amplitude_next;
  logic [4:0] trim, trim_next;
  logic       pending, pending_next;
  logic       done_next, missed_next, fault_next;

  // Next state

  always_comb begin
    mode_next      = mode;
    cycle_next     = cycle + 5'd1;
    step_next      = step;
    amplitude_next = amplitude;
    trim_next      = trim;
    pending_next   = pending;
    done_next      = calibration_done;
    missed_next    = missed;
    fault_next     = (fault & ~calibrate) | forced;

    case (mode)
      IDLE: begin
        cycle_next = '0;
        if (forced) begin
          if (trigger) missed_next = 1'b1;
          pending_next = pending | calibrate;
        end else if (trigger) begin
          mode_next      = PULSE;
          amplitude_next = amplitude_in;
          missed_next    = 1'b0;
          pending_next   = pending | calibrate;
        end else if (trim_load) begin
          // A stored code written while the start-up calibration is still pending replaces it;
          // a CAL request in the same cycle is kept.
          trim_next    = trim_in;
          pending_next = calibrate;
        end else if (pending | calibrate) begin
          mode_next    = CALIBRATE;
          step_next    = '0;
          trim_next    = '0;
          pending_next = 1'b0;
          done_next    = 1'b0;
        end
      end

      PULSE: begin
        // A CAL during a pulse waits, and the calibration follows the pulse.
        if (trigger) missed_next = 1'b1;
        pending_next = pending | calibrate;
        if (forced || cycle == PULSE_LAST) begin
          mode_next  = IDLE;
          cycle_next = '0;
        end
      end

      CALIBRATE: begin
        if (trigger) missed_next = 1'b1;

        // sign first, then keep a trial bit while the comparator agrees with the sign
        if (cycle == DECIDE) begin
          if (step == '0) trim_next[4] = comparator;
          else if (comparator != trim[4]) trim_next[3'd4-step] = 1'b0;
        end

        if (cycle == STEP_LAST) begin
          cycle_next = '0;
          if (step == STEPS_LAST) begin
            mode_next = IDLE;
            done_next = 1'b1;
          end else begin
            step_next = step + 3'd1;
            trim_next[3'd3-step] = 1'b1;
          end
        end

        if (forced) begin
          mode_next    = IDLE;
          cycle_next   = '0;
          trim_next    = '0;
          pending_next = 1'b1;
          done_next    = 1'b0;
        end
      end

      default: mode_next = IDLE;
    endcase
  end

  // Posedge state

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      mode             <= IDLE;
      cycle            <= '0;
      step             <= '0;
      amplitude        <= '0;
      trim             <= '0;
      pending          <= 1'b1;
      calibration_done <= 1'b0;
      missed           <= 1'b0;
      fault            <= 1'b0;
    end else begin
      mode             <= mode_next;
      cycle            <= cycle_next;
      step             <= step_next;
      amplitude        <= amplitude_next;
      trim             <= trim_next;
      pending          <= pending_next;
      calibration_done <= done_next;
      missed           <= missed_next;
      fault            <= fault_next;
    end
  end

  // Controls decoded from the next state

  logic [6:0] source_next;
  logic sink_next, ota_next, sample_window_next, source_to_a_next, b_to_sink_next;
  logic supply_to_b_next, a_to_sink_next, short_window_next, source_to_sink_next;
  logic dump_next, replica_next, trim_on_next, integrate_next, integrator_reset_next;
  logic comparator_on_next;
  logic [3:0] magnitude_next;
  logic sample_window, short_window;

  always_comb begin
    source_next           = '0;
    sink_next             = 1'b0;
    ota_next              = 1'b0;
    sample_window_next    = 1'b0;
    source_to_a_next      = 1'b0;
    b_to_sink_next        = 1'b0;
    supply_to_b_next      = 1'b0;
    a_to_sink_next        = 1'b0;
    short_window_next     = 1'b0;
    source_to_sink_next   = 1'b0;
    dump_next             = 1'b0;
    replica_next          = 1'b0;
    trim_on_next          = 1'b0;
    integrate_next        = 1'b0;
    integrator_reset_next = 1'b1;
    comparator_on_next    = 1'b0;

    case (mode_next)
      PULSE: begin
        if (cycle_next <= 5'd11) source_next = amplitude_next;
        sink_next           = cycle_next <= 5'd20;
        ota_next            = 1'b1;
        sample_window_next  = cycle_next <= 5'd11;
        source_to_sink_next = cycle_next <= 5'd3;
        replica_next        = cycle_next <= 5'd3;
        source_to_a_next    = cycle_next >= 5'd4 && cycle_next <= 5'd11;
        b_to_sink_next      = cycle_next >= 5'd4 && cycle_next <= 5'd11;
        dump_next           = cycle_next == 5'd12;
        trim_on_next        = cycle_next >= 5'd12 && cycle_next <= 5'd20;
        supply_to_b_next    = cycle_next >= 5'd13 && cycle_next <= 5'd20;
        a_to_sink_next      = cycle_next >= 5'd13 && cycle_next <= 5'd20;
        short_window_next   = 1'b1;
      end

      // The OTA stays on through the integration so that the held gate sees the same
      // conditions as in a pulse, where the OTA runs until after phase 2.
      CALIBRATE: begin
        if (cycle_next <= 5'd24) source_next = CALIBRATION_CODE;
        sink_next             = cycle_next <= 5'd24;
        ota_next              = cycle_next <= 5'd24;
        sample_window_next    = cycle_next <= 5'd7;
        source_to_sink_next   = cycle_next <= 5'd24;
        replica_next          = cycle_next <= 5'd7;
        trim_on_next          = step_next != '0 && cycle_next >= 5'd8 && cycle_next <= 5'd24;
        integrate_next        = cycle_next >= 5'd8 && cycle_next <= 5'd23;
        integrator_reset_next = !(cycle_next >= 5'd16 && cycle_next <= 5'd24);
        comparator_on_next    = cycle_next >= 5'd16;
      end

      default: ;
    endcase

    magnitude_next = trim_next[3:0];
    if (mode_next == PULSE && amplitude_next == 7'd1 && !trim_next[4] && magnitude_next > REMOVE_CAP_CODE1)
      magnitude_next = REMOVE_CAP_CODE1;
  end

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      source_on        <= '0;
      sink_on          <= 1'b0;
      ota_on           <= 1'b0;
      sample_window    <= 1'b0;
      source_to_a      <= 1'b0;
      b_to_sink        <= 1'b0;
      supply_to_b      <= 1'b0;
      a_to_sink        <= 1'b0;
      short_window     <= 1'b0;
      source_to_sink   <= 1'b0;
      dump             <= 1'b0;
      replica          <= 1'b0;
      magnitude        <= '0;
      add              <= 1'b0;
      remove           <= 1'b0;
      integrate        <= 1'b0;
      integrator_reset <= 1'b1;
      comparator_on    <= 1'b0;
    end else begin
      source_on        <= source_next;
      sink_on          <= sink_next;
      ota_on           <= ota_next;
      sample_window    <= sample_window_next;
      source_to_a      <= source_to_a_next;
      b_to_sink        <= b_to_sink_next;
      supply_to_b      <= supply_to_b_next;
      a_to_sink        <= a_to_sink_next;
      short_window     <= short_window_next;
      source_to_sink   <= source_to_sink_next;
      dump             <= dump_next;
      replica          <= replica_next;
      magnitude        <= magnitude_next;
      add              <= trim_on_next & trim_next[4];
      remove           <= trim_on_next & ~trim_next[4];
      integrate        <= integrate_next;
      integrator_reset <= integrator_reset_next;
      comparator_on    <= comparator_on_next;
    end
  end

  // Half-cycle events

  logic released, holding;

  always_ff @(negedge clk or negedge reset_n) begin
    if (!reset_n) begin
      released <= 1'b0;
      holding  <= 1'b0;
      strobe   <= 1'b0;
    end else begin
      released <= mode == PULSE && cycle >= 5'd3;
      holding  <= (mode == PULSE && cycle == 5'd11) || (mode == CALIBRATE && cycle == 5'd7);
      strobe   <= mode == CALIBRATE && cycle == DECIDE;
    end
  end

  // Each of these two ANDs a posedge window with a negedge flop that moves half a cycle
  // away from the window's edges, so neither output can glitch.
  assign short_open = short_window & released;
  assign sample     = sample_window & ~holding;

  assign busy     = mode != IDLE;
  assign trim_out = trim;

endmodule
