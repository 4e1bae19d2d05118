// Self-checking bench of bucbal_logic against a cycle model of the architecture's pulse and calibration tables
`timescale 1ns / 1ps

module bucbal_logic_tb;

  localparam int PERIOD = 4000;
  localparam int QUARTER = PERIOD / 4;

  // Inputs change 3/8 of a period after a rising edge, clear of both edges and of the sample points.
  localparam int DRIVE = PERIOD * 3 / 8;

  localparam int ANY = -1000;
  localparam int REPORT_LIMIT = 4;

  // Device under test

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       trig = 1'b0;
  logic [6:0] amp = '0;
  logic       cal = 1'b0;
  logic       trim_load = 1'b0;
  logic [4:0] trim = '0;
  logic       comparator = 1'b0;
  logic       forced = 1'b0;

  logic [6:0] source_on;
  logic sink_on, ota_on, sample, source_to_a, b_to_sink, supply_to_b, a_to_sink, short_open;
  logic source_to_sink, dump, replica, add, remove, integrate, reset, comparator_on, strobe;
  logic [3:0] mag;
  logic busy, cal_done, missed, fault;
  logic [4:0] trim_out;

  bucbal_logic dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // Case bookkeeping

  string case_name = "start";
  string case_known = "";
  int case_mismatches = 0;
  int case_reports = 0;
  int failures = 0;
  int handovers = 0;
  int handover_mismatches = 0;
  bit checking = 1'b0;

  // Reference model state

  typedef enum int {
    IDLE,
    PULSE,
    CALIBRATE
  } mode_t;

  mode_t m_mode = IDLE;
  int m_cycle = 0;
  int m_step = 0;
  int m_release = 0;
  logic [6:0] m_amp = '0;
  logic [4:0] m_trim = '0;
  bit m_trim_unknown = 1'b0;
  bit m_sign = 1'b0;
  logic [3:0] m_kept = '0;
  bit m_cal_wanted = 1'b1;
  bit m_done = 1'b0;
  bit m_missed = 1'b0;
  bit m_fault = 1'b0;
  bit m_trig_last = 1'b0;
  bit m_cal_last = 1'b0;
  bit m_after_compare = 1'b0;
  logic [3:0] m_first = '0;
  logic [3:0] m_second = '0;
  bit m_forced_at_edge = 1'b0;
  int m_force_rises_seen = 0;
  int force_rises = 0;

  // Analog side: integrated residual and comparator

  real residual = 0.3;
  real c_int = 0.0;
  int drain_rises_seen = 0;

  always @(posedge forced) force_rises++;

  // Remove cap

  // The phase-2 stack must keep at least 0.2 uA of the code's 0.5 uA steps after the trim's 50 nA
  // steps are taken away; code 1 then allows 6 and every higher code the whole range.
  function automatic int remove_cap(logic [6:0] code);
    int cap = (int'(code) * 500 - 200) / 50;
    return cap > 15 ? 15 : cap;
  endfunction

  function automatic int pulse_trim(logic [4:0] code, logic [6:0] level);
    int size = int'(code[3:0]);
    if (code[4]) return size;
    if (size > remove_cap(level)) size = remove_cap(level);
    return -size;
  endfunction

  function automatic int magnitude(int value);
    return value < 0 ? -value : value;
  endfunction

  // Trial of a magnitude step: the bits kept so far and the step's own bit, from bit 3 down
  function automatic int trial_trim();
    int size = int'(m_kept) | (8 >> (m_step - 1));
    return m_sign ? size : -size;
  endfunction

  // Ideal search result: sign of the residual and the largest magnitude that leaves it on that side
  function automatic logic [4:0] search_result(real value);
    real size = value < 0.0 ? -value : value;
    int steps = int'($floor(size));
    if (steps > 15) steps = 15;
    return {value > 0.0, 4'(steps)};
  endfunction

  // Reference model

  task automatic model_reset();
    m_mode = IDLE;
    m_cycle = 0;
    m_step = 0;
    m_release = 0;
    m_amp = '0;
    m_trim = '0;
    m_trim_unknown = 1'b0;
    m_sign = 1'b0;
    m_kept = '0;
    m_cal_wanted = 1'b1;
    m_done = 1'b0;
    m_missed = 1'b0;
    m_fault = 1'b0;
    m_trig_last = 1'b0;
    m_cal_last = 1'b0;
    m_after_compare = 1'b0;
    m_first = '0;
    m_second = '0;
  endtask

  task automatic begin_pulse();
    m_mode = PULSE;
    m_cycle = 0;
    m_amp = amp;
    m_missed = 1'b0;
  endtask

  task automatic begin_calibration();
    m_mode = CALIBRATE;
    m_cycle = 0;
    m_step = 0;
    m_sign = 1'b0;
    m_kept = '0;
    m_done = 1'b0;
    m_cal_wanted = 1'b0;
    m_trim_unknown = 1'b1;
  endtask

  task automatic step_calibration();
    if (m_cycle == 24) begin
      if (m_step == 0) m_sign = comparator;
      else if (m_sign ? comparator : !comparator) m_kept = m_kept | 4'(8 >> (m_step - 1));
    end

    if (m_cycle < 25) begin
      m_cycle++;
    end else if (m_step < 4) begin
      m_step++;
      m_cycle = 0;
    end else begin
      m_mode = IDLE;
      m_cycle = 0;
      m_done = 1'b1;
      m_trim = {m_sign, m_kept};
      m_trim_unknown = 1'b0;
    end
  endtask

  task automatic sequence_edge(bit trig_sync, bit cal_sync, bit load_sync, bit force_sync);
    bit start_pulse = trig_sync && !m_trig_last && amp != '0;
    bit start_cal = cal_sync && !m_cal_last;
    m_trig_last = trig_sync;
    m_cal_last = cal_sync;
    m_after_compare = m_mode == CALIBRATE && m_cycle == 24;
    m_fault = (m_fault && !start_cal) || force_sync;

    case (m_mode)
      IDLE: begin
        if (force_sync) begin
          if (start_pulse) m_missed = 1'b1;
          if (start_cal) m_cal_wanted = 1'b1;
        end else if (start_pulse) begin
          begin_pulse();
          if (start_cal) m_cal_wanted = 1'b1;
        end else if (load_sync) begin
          m_trim = trim;
          m_trim_unknown = 1'b0;
          m_cal_wanted = start_cal;
        end else if (m_cal_wanted || start_cal) begin
          begin_calibration();
        end
      end

      // A CAL during a pulse is held and runs once the pulse is over.
      PULSE: begin
        if (start_pulse) m_missed = 1'b1;
        if (start_cal) m_cal_wanted = 1'b1;
        if (force_sync || m_cycle == 21) begin
          m_mode  = IDLE;
          m_cycle = 0;
        end else begin
          m_cycle++;
        end
      end

      // A CAL during a calibration is met by the calibration already running.
      CALIBRATE: begin
        if (start_pulse) m_missed = 1'b1;
        if (force_sync) begin
          m_mode = IDLE;
          m_cycle = 0;
          m_cal_wanted = 1'b1;
          m_done = 1'b0;
          m_trim_unknown = 1'b1;
        end else begin
          step_calibration();
        end
      end

      default: m_mode = IDLE;
    endcase
  endtask

  // Requests pass two flops, and the sequencer leaves reset two edges after RST_N rises. FORCED
  // is caught between edges, so a force shorter than a period still reaches the first flop.
  task automatic model_edge();
    bit caught = m_forced_at_edge || force_rises != m_force_rises_seen;
    m_force_rises_seen = force_rises;
    m_forced_at_edge = forced;

    if (!rst_n) begin
      model_reset();
      return;
    end

    if (m_release >= 2) sequence_edge(m_second[3], m_second[2], m_second[1], m_second[0]);
    else m_release++;
    m_second = m_first;
    m_first  = {trig, cal, trim_load, caught};
  endtask

  always @(negedge rst_n) model_reset();
  always @(posedge clk) model_edge();

  // Output check

  function automatic string where_now(bit late);
    string half = late ? ".5" : "";
    case (m_mode)
      PULSE: return $sformatf("pulse cycle %0d%s", m_cycle, half);
      CALIBRATE: return $sformatf("calibration step %0d cycle %0d%s", m_step, m_cycle, half);
      default: return !rst_n ? "reset" : "idle";
    endcase
  endfunction

  task automatic expect_value(string where, string signal, int got, int expected);
    if (expected == ANY || got == expected) return;
    case_mismatches++;
    if (case_reports < REPORT_LIMIT) begin
      $display("mismatch %s, %s: %s is %0d, expected %0d", case_name, where, signal, got, expected);
      case_reports++;
    end
  endtask

  task automatic integrate_residual(int applied);
    if (reset) c_int = 0.0;
    else if (integrate) c_int = c_int + (residual - real'(applied)) / 2.0;

    // A force while C_int integrates drains it through the held sink.
    if (force_rises != drain_rises_seen && integrate && !reset) c_int = c_int - 1000.0;
    drain_rises_seen = force_rises;
  endtask

  task automatic check_outputs(bit late);
    int c = m_cycle;
    string where = where_now(late);
    int applied = add && remove ? 99 : add ? int'(mag) : remove ? -int'(mag) : 0;

    int e_source = 0, e_sink = 0, e_ota = 0, e_sample = 0, e_source_to_a = 0, e_b_to_sink = 0;
    int e_supply_to_b = 0, e_a_to_sink = 0, e_short_open = 0, e_source_to_sink = 0, e_dump = 0;
    int e_replica = 0, e_trim = 0, e_integrate = 0, e_reset = 1, e_comparator_on = 0;
    int e_strobe = 0, e_busy = 0;
    int e_trim_out = m_trim_unknown ? ANY : int'(m_trim);
    int e_mag = m_trim_unknown ? ANY : int'(m_trim[3:0]);

    integrate_residual(applied);
    if (!checking) return;

    case (m_mode)
      PULSE: begin
        e_busy = 1;
        e_source = c <= 11 ? int'(m_amp) : 0;
        e_sink = int'(c <= 20);
        e_ota = 1;
        e_sample = int'(c < 11 || (c == 11 && !late));
        e_source_to_sink = int'(c <= 3);
        e_replica = int'(c <= 3);
        e_source_to_a = int'(c >= 4 && c <= 11);
        e_b_to_sink = e_source_to_a;
        e_dump = int'(c == 12);
        e_supply_to_b = int'(c >= 13 && c <= 20);
        e_a_to_sink = e_supply_to_b;
        e_short_open = int'(c >= 4 || (c == 3 && late));
        e_trim = c >= 12 && c <= 20 ? pulse_trim(m_trim, m_amp) : 0;

        // The channel's TRIM_OUT[3:0] is taken from MAG, which shows the capped magnitude in a pulse.
        e_mag = m_trim_unknown ? ANY : magnitude(pulse_trim(m_trim, m_amp));
      end

      CALIBRATE: begin
        e_busy = 1;
        e_source = c <= 24 ? 127 : 0;
        e_sink = int'(c <= 24);
        e_ota = c <= 7 ? 1 : ANY;
        e_sample = int'(c < 7 || (c == 7 && !late));
        e_source_to_sink = c <= 24 ? 1 : ANY;
        e_replica = int'(c <= 7);
        e_trim = m_step == 0 || c <= 7 ? 0 : c <= 23 ? trial_trim() : ANY;
        e_integrate = int'(c >= 8 && c <= 23);
        e_reset = int'(c < 16 || c > 24);
        e_comparator_on = c == 24 && late ? 1 : ANY;
        e_strobe = int'(c == 24 && late);
        e_mag = ANY;
        e_trim_out = ANY;
      end

      default: ;
    endcase

    // The strobe may run on into the first half of the next cycle, also when a force ends the
    // calibration at its compare cycle.
    if (m_after_compare && !late) e_strobe = ANY;

    expect_value(where, "SOURCE_ON", int'(source_on), e_source);
    expect_value(where, "SINK_ON", int'(sink_on), e_sink);
    expect_value(where, "OTA_ON", int'(ota_on), e_ota);
    expect_value(where, "SAMPLE", int'(sample), e_sample);
    expect_value(where, "SOURCE_TO_A", int'(source_to_a), e_source_to_a);
    expect_value(where, "B_TO_SINK", int'(b_to_sink), e_b_to_sink);
    expect_value(where, "SUPPLY_TO_B", int'(supply_to_b), e_supply_to_b);
    expect_value(where, "A_TO_SINK", int'(a_to_sink), e_a_to_sink);
    expect_value(where, "SHORT_OPEN", int'(short_open), e_short_open);
    expect_value(where, "SOURCE_TO_SINK", int'(source_to_sink), e_source_to_sink);
    expect_value(where, "DUMP", int'(dump), e_dump);
    expect_value(where, "REPLICA", int'(replica), e_replica);
    expect_value(where, "applied trim", applied, e_trim);
    expect_value(where, "INTEGRATE", int'(integrate), e_integrate);
    expect_value(where, "RESET", int'(reset), e_reset);
    expect_value(where, "COMPARATOR_ON", int'(comparator_on), e_comparator_on);
    expect_value(where, "STROBE", int'(strobe), e_strobe);
    expect_value(where, "BUSY", int'(busy), e_busy);
    expect_value(where, "CAL_DONE", int'(cal_done), int'(m_done));
    expect_value(where, "MISSED", int'(missed), int'(m_missed));
    expect_value(where, "FAULT", int'(fault), int'(m_fault));
    expect_value(where, "TRIM_OUT", int'(trim_out), e_trim_out);
    expect_value(where, "MAG", int'(mag), e_mag);

    // Invariants that hold whatever the model says
    expect_value(where, "source without a path", int'(source_on != '0 && !source_to_sink &&
                                                       !(source_to_a && b_to_sink)), 0);
    expect_value(where, "trim while sampling", int'(sample && (add || remove)), 0);
    expect_value(where, "bridge closed with the short", int'(!short_open &&
                 (source_to_a || b_to_sink || supply_to_b || a_to_sink)), 0);
    expect_value(where, "both phases closed", int'((source_to_a || b_to_sink) &&
                 (supply_to_b || a_to_sink)), 0);
  endtask

  always @(posedge clk) begin
    #(QUARTER) check_outputs(1'b0);
    #(2 * QUARTER) check_outputs(1'b1);
  end

  always @(posedge strobe) comparator <= comparator_on ? c_int > 0.0 : 1'($urandom_range(1));

  // Make before break

  always @(negedge source_to_sink) begin
    if (checking && rst_n && source_on != '0) begin
      handovers++;
      if (!(source_to_a && b_to_sink)) begin
        handover_mismatches++;
        $display("mismatch make_before_break, %s: SOURCE_TO_SINK opened before SOURCE_TO_A and B_TO_SINK closed",
                 where_now(!clk));
      end
    end
  end

  // Stimulus helpers

  task automatic cycles(int count);
    repeat (count) @(posedge clk);
    #(DRIVE);
  endtask

  task automatic begin_case(string name, string known = "");
    case_name = name;
    case_known = known;
    case_mismatches = 0;
    case_reports = 0;
  endtask

  task automatic end_case(string detail = "");
    if (case_known == "") begin
      failures += case_mismatches;
      $display("check %s: %0d mismatches%s", case_name, case_mismatches, detail);
    end else if (case_mismatches != 0) begin
      $display("known miss %s: %0d mismatches, not counted (%s)", case_name, case_mismatches, case_known);
    end else begin
      $display("known miss %s: no mismatch now, the listed miss no longer shows (%s)", case_name, case_known);
    end
  endtask

  task automatic reset_channel(bit load = 1'b0, logic [4:0] code = '0);
    trig = 1'b0;
    cal = 1'b0;
    forced = 1'b0;
    trim = code;
    trim_load = load;
    rst_n = 1'b0;
    cycles(2);
    rst_n = 1'b1;
    if (load) begin
      cycles(4);
      trim_load = 1'b0;
    end
    checking = 1'b1;
  endtask

  task automatic wait_idle(int limit = 1200);
    int count = 0;
    do begin
      cycles(1);
      count++;
    end while ((m_mode != IDLE || m_cal_wanted || m_release < 2) && count < limit);
    cycles(2);
  endtask

  // TRIG and CAL are held for three periods, so that this returns after the edge that starts the
  // pulse or the calibration; AMP must hold until then.
  task automatic fire(logic [6:0] code);
    amp  = code;
    trig = 1'b1;
    cycles(3);
    trig = 1'b0;
  endtask

  task automatic request_calibration();
    cal = 1'b1;
    cycles(3);
    cal = 1'b0;
  endtask

  task automatic load_trim(logic [4:0] code);
    trim = code;
    trim_load = 1'b1;
    cycles(3);
    trim_load = 1'b0;
    cycles(2);
  endtask

  // A length of zero gives a force of a sixteenth of a period; late starts it in the second half.
  task automatic apply_force(int length, bit late = 1'b0);
    if (late) #(PERIOD / 2);
    forced = 1'b1;
    if (length == 0) begin
      #(PERIOD / 16);
    end else begin
      cycles(length);
      if (late) #(PERIOD / 2);
    end
    forced = 1'b0;
    cycles(1);
  endtask

  task automatic expect_trim(real value);
    expect_value($sformatf("residual %0.2f", value), "search result", int'(trim_out), int'(search_result(value)));
    expect_value($sformatf("residual %0.2f", value), "CAL_DONE after the search", int'(cal_done), 1);
  endtask

  // Cases

  task automatic case_startup();
    begin_case("startup_calibration");
    residual = 3.4;
    reset_channel();
    wait_idle();
    expect_trim(residual);
    residual = -7.2;
    reset_channel();
    wait_idle();
    expect_trim(residual);
    end_case();
  endtask

  task automatic case_pulse_timing();
    int codes[6] = '{127, 1, 2, 64, 85, 3};
    begin_case("pulse_timing");
    reset_channel(1'b1, 5'b10011);
    foreach (codes[index]) begin
      fire(7'(codes[index]));
      cycles(24);
    end

    // AMP is latched at the start
    fire(7'd85);
    amp = 7'd3;
    cycles(5);
    amp = 7'd127;
    cycles(20);

    // back to back, TRIG low for two periods in between
    load_trim(5'b01001);
    fire(7'd100);
    cycles(19);
    fire(7'd10);
    cycles(19);
    fire(7'd127);
    cycles(24);

    // TRIG held high gives one pulse
    amp  = 7'd50;
    trig = 1'b1;
    cycles(60);
    trig = 1'b0;
    cycles(4);
    end_case();
  endtask

  task automatic case_amp_zero();
    begin_case("amp_zero");
    reset_channel(1'b1, 5'b00000);
    fire(7'd0);
    cycles(30);

    // AMP rising while TRIG stays high is no new trigger
    amp  = 7'd0;
    trig = 1'b1;
    cycles(4);
    amp = 7'd20;
    cycles(30);
    trig = 1'b0;
    cycles(4);

    // a trigger at AMP 0 during a pulse is ignored, and MISSED stays low
    fire(7'd20);
    cycles(4);
    fire(7'd0);
    cycles(30);
    end_case();
  endtask

  task automatic case_trigger_in_pulse();
    begin_case("trigger_in_pulse");
    reset_channel(1'b1, 5'b10010);
    for (int offset = 0; offset <= 24; offset++) begin
      fire(7'd40);
      cycles(offset);
      fire(7'd41);
      wait_idle();
      fire(7'd42);
      wait_idle();
    end
    end_case();
  endtask

  task automatic case_trigger_in_calibration();
    int offsets[7] = '{0, 5, 30, 77, 103, 125, 129};
    begin_case("trigger_in_calibration");
    residual = -4.5;
    reset_channel();
    wait_idle();
    foreach (offsets[index]) begin
      request_calibration();
      cycles(offsets[index]);
      fire(7'd60);
      wait_idle();
      expect_trim(residual);
      fire(7'd60);
      wait_idle();
    end
    end_case();
  endtask

  task automatic case_search();
    real fractions[3] = '{0.1, 0.5, 0.9};
    real extremes[6] = '{15.5, -15.5, 16.3, -16.3, 40.0, -40.0};
    int runs = 0;
    begin_case("sar_search");
    residual = 0.3;
    reset_channel();
    wait_idle();
    for (int target = -15; target <= 15; target++) begin
      foreach (fractions[index]) begin
        for (int side = 0; side < 2; side++) begin
          if (target != 0 && side == 1) continue;
          if (target > 0) residual = real'(target) + fractions[index];
          else if (target < 0) residual = real'(target) - fractions[index];
          else residual = side == 0 ? fractions[index] : -fractions[index];
          request_calibration();
          wait_idle();
          expect_trim(residual);
          runs++;
        end
      end
    end
    foreach (extremes[index]) begin
      residual = extremes[index];
      request_calibration();
      wait_idle();
      expect_trim(residual);
      runs++;
    end

    // the result is applied in the next pulse
    residual = -9.7;
    request_calibration();
    wait_idle();
    fire(7'd127);
    cycles(24);
    end_case($sformatf(" in %0d searches", runs));
  endtask

  task automatic case_trim_load_reset();
    begin_case("trim_load_through_reset");
    for (int code = 0; code < 32; code++) begin
      reset_channel(1'b1, 5'(code));
      cycles(6);
      fire(7'd127);
      cycles(24);
    end

    // CAL_DONE rises once a calibration has run
    residual = 2.6;
    request_calibration();
    wait_idle();
    expect_trim(residual);
    end_case();
  endtask

  task automatic case_trim_load_idle();
    begin_case("trim_load_at_idle");
    residual = 1.5;
    reset_channel();
    wait_idle();
    for (int code = 0; code < 32; code++) begin
      load_trim(5'(code ^ 5'b10101));
      fire(7'd90);
      cycles(24);
    end
    end_case();
  endtask

  task automatic case_remove_cap();
    int codes[7] = '{1, 2, 3, 4, 8, 64, 127};
    begin_case("remove_cap");
    reset_channel(1'b1, 5'b00000);
    foreach (codes[index]) begin
      for (int code = 0; code < 32; code++) begin
        load_trim(5'(code));
        fire(7'(codes[index]));
        cycles(24);
      end
    end
    end_case();
  endtask

  task automatic case_cal_at_idle();
    begin_case("cal_at_idle");
    residual = -2.3;
    reset_channel();
    wait_idle();
    apply_force(3);
    cycles(5);
    request_calibration();
    wait_idle();
    expect_trim(residual);

    // a CAL during a force waits for it, and FAULT stays set because the force was still there
    residual = 6.6;
    forced = 1'b1;
    cycles(4);
    request_calibration();
    cycles(10);
    forced = 1'b0;
    wait_idle();
    expect_trim(residual);
    request_calibration();
    wait_idle();
    expect_trim(residual);
    end_case();
  endtask

  task automatic case_cal_in_calibration();
    int offsets[6] = '{0, 3, 24, 51, 100, 126};
    begin_case("cal_in_calibration");
    residual = 4.4;
    reset_channel();
    wait_idle();
    foreach (offsets[index]) begin
      request_calibration();
      cycles(offsets[index]);
      request_calibration();
      wait_idle();
      expect_trim(residual);
    end

    // the CAL clears FAULT left by a force earlier in the same calibration
    request_calibration();
    cycles(40);
    apply_force(2);
    cycles(60);
    request_calibration();
    wait_idle();
    expect_trim(residual);
    end_case();
  endtask

  // Only the part of a CAL in a pulse that ends before the pulse does
  task automatic case_cal_in_pulse_fault();
    begin_case("cal_in_pulse_clears_fault");
    residual = 1.2;
    reset_channel(1'b1, 5'b10001);
    apply_force(2);
    cycles(4);
    fire(7'd127);
    cycles(2);
    request_calibration();
    cycles(8);
    rst_n = 1'b0;
    cycles(2);
    rst_n = 1'b1;
    wait_idle();
    end_case();
  endtask

  task automatic case_cal_in_pulse();
    int offsets[4] = '{0, 7, 15, 18};
    begin_case("cal_in_pulse");
    residual = -3.5;
    foreach (offsets[index]) begin
      reset_channel(1'b1, 5'b00011);
      cycles(4);
      fire(7'd127);
      cycles(offsets[index]);
      request_calibration();
      wait_idle();
      cycles(10);
    end
    end_case();
  endtask

  task automatic case_force_in_pulse();
    int lengths[3] = '{0, 1, 6};
    begin_case("force_in_pulse");
    residual = 0.4;
    foreach (lengths[index]) begin
      for (int late = 0; late < (lengths[index] == 6 ? 1 : 2); late++) begin
        for (int cycle = 0; cycle <= 22; cycle++) begin
          reset_channel(1'b1, 5'b00100);
          cycles(3);
          fire(7'd100);
          cycles(cycle);
          if (lengths[index] == 6) begin
            // a trigger during the force is dropped
            forced = 1'b1;
            cycles(1);
            fire(7'd33);
            cycles(2);
            forced = 1'b0;
            cycles(1);
          end else begin
            apply_force(lengths[index], late[0]);
          end
          cycles(30);
          fire(7'd100);
          cycles(24);
          if (cycle % 2 == 0) begin
            request_calibration();
            wait_idle();
          end
        end
      end
    end
    end_case();
  endtask

  task automatic case_force_in_calibration();
    int runs = 0;
    begin_case("force_in_calibration");
    residual = -5.6;
    for (int position = 0; position < 130; position++) begin
      reset_channel();
      cycles(3 + position);
      apply_force(position % 7 == 3 ? 12 : 0, position % 2 == 1);
      wait_idle();
      expect_trim(residual);
      runs++;
    end

    // the same in a calibration called by CAL, where FAULT is cleared by the CAL
    residual = 9.2;
    for (int position = 0; position < 130; position += 9) begin
      request_calibration();
      cycles(position);
      apply_force(position % 2 == 0 ? 0 : 4);
      wait_idle();
      expect_trim(residual);
      runs++;
    end
    end_case($sformatf(" in %0d forced calibrations", runs));
  endtask

  task automatic case_force_at_idle();
    begin_case("force_at_idle");
    residual = 2.2;
    reset_channel();
    wait_idle();
    apply_force(0);
    cycles(6);
    apply_force(0, 1'b1);
    cycles(6);
    forced = 1'b1;
    cycles(3);
    fire(7'd70);
    cycles(3);
    forced = 1'b0;
    cycles(6);
    fire(7'd70);
    cycles(24);
    request_calibration();
    wait_idle();

    // a force held through the release of reset delays the start-up calibration
    forced = 1'b1;
    cycles(1);
    rst_n = 1'b0;
    cycles(3);
    rst_n = 1'b1;
    cycles(8);
    forced = 1'b0;
    wait_idle();
    expect_trim(residual);
    request_calibration();
    wait_idle();
    end_case();
  endtask

  task automatic assert_reset(bit late);
    if (late) #(PERIOD / 2);
    rst_n = 1'b0;
    cycles(2);
    rst_n = 1'b1;
  endtask

  task automatic case_reset();
    begin_case("reset_in_every_state");
    residual = 3.7;
    reset_channel();
    wait_idle();
    assert_reset(1'b0);
    wait_idle();
    for (int late = 0; late < 2; late++) begin
      for (int cycle = 0; cycle <= 22; cycle++) begin
        fire(7'd90);
        cycles(cycle);
        assert_reset(late[0]);
        wait_idle();
      end
    end
    for (int position = 0; position < 130; position++) begin
      assert_reset(1'b0);
      cycles(3 + position);
      assert_reset(position % 2 == 1);
      wait_idle();
      expect_trim(residual);
    end

    // reset while a dropped calibration waits for the force to go
    request_calibration();
    cycles(50);
    forced = 1'b1;
    cycles(6);
    assert_reset(1'b0);
    cycles(4);
    forced = 1'b0;
    wait_idle();
    expect_trim(residual);
    end_case();
  endtask

  initial begin
    model_reset();
    #(PERIOD / 2 + DRIVE);

    case_startup();
    case_pulse_timing();
    case_amp_zero();
    case_trigger_in_pulse();
    case_trigger_in_calibration();
    case_search();
    case_trim_load_reset();
    case_trim_load_idle();
    case_remove_cap();
    case_cal_at_idle();
    case_cal_in_calibration();
    case_cal_in_pulse_fault();
    case_cal_in_pulse();
    case_force_in_pulse();
    case_force_in_calibration();
    case_force_at_idle();
    case_reset();

    failures += handover_mismatches;
    $display("check make_before_break: %0d mismatches in %0d phase-1 handovers", handover_mismatches, handovers);
    if (handovers == 0) begin
      $display("check make_before_break: no handover was seen");
      failures++;
    end
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(64'd400_000_000_000);
    $fatal(1, "bench ran past its time limit");
  end

endmodule
