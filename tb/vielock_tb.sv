`timescale 1ps/1ps
// Self-checking testbench of vielock_ctrl around the behavioural core.
module vielock_tb;

  `include "vielock_core.svh"

  // STATE CODES, AS IN THE RTL
  localparam int S_OFF = 0, S_BIAS = 1, S_TRIM = 2, S_CENTRE = 3, S_BAND = 4, S_PRESET = 5,
                 S_ACQUIRE = 6, S_LOCKWAIT = 7, S_LOCKED = 8, S_FAILED = 9, S_STANDBY = 10,
                 S_WAKE = 11, S_HOLD = 12, S_CHECK = 13;

  // Every wait in the bench is bounded, and this limit stops a bench that runs away.
  localparam int CYCLE_LIMIT = 600000;
  localparam real COLD_START_LIMIT = 30e-6;
  localparam real RELOCK_LIMIT = 2e-6;
  localparam int GLITCH_CYCLES = 4;
  localparam int WAKE_RECORD = 40;        // clk_ref8 cycles of a wake's schedule
  localparam int FAILED_WAKE_LIMIT = 30;  // clk_ref8 cycles from the tails to the trim

  // BOOKKEEPING
  int failures = 0;
  int checks = 0;
  int case_failures = 0;
  string case_name = "";
  string failed_cases[$];
  bit [15:0] visited;
  longint total_cycles = 0;

  always @(posedge clk_ref8) begin
    visited[dut.state] <= 1'b1;
    total_cycles <= total_cycles + 1;
    if (total_cycles > CYCLE_LIMIT) begin
      $display("ABORT: cycle limit of %0d reached in case %s", CYCLE_LIMIT, case_name);
      $finish;
    end
  end

  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      case_failures++;
      $display("FAIL %s: %s", case_name, what);
    end
  endtask

  task automatic begin_case(input string name);
    case_name = name;
    case_failures = 0;
    $display("CASE %s", name);
  endtask

  task automatic end_case();
    if (case_failures != 0)
      failed_cases.push_back(case_name);
  endtask

  task automatic cycles(input int count);
    repeat (count) @(posedge clk_ref8);
  endtask

  // REGISTER BUS
  task automatic read_register(input logic [3:0] address, output logic [7:0] data);
    @(negedge clk_ref8);
    cfg_addr = address;
    #1000;
    data = cfg_rdata;
  endtask

  // CORE SETTINGS
  task automatic default_core(input real reference);
    plant.f_ref = reference;
    plant.ilfd_top = 5.25e9;
    plant.ilfd_step = 0.01;
    plant.ilfd_range = 0.08;
    plant.ilfd_drift = 0.0;
    plant.trim_trip = 3;
    plant.vco_top = 15.9e9;
    plant.band_step = 0.0075;
    plant.kvco = 500e6;
    plant.gate_delay = 200.0;
    plant.lock_offset = 300.0;
    plant.jitter = 3.0;
    plant.freq_error = 0.0;
    plant.fb_scale = 1.0;
    plant.dead_dividers = 1'b0;
    plant.divider_start = 1000.0;
    plant.quiet_lockdet = 1'b0;
    plant.forced_bad = 0;
  endtask

  task automatic reset_dut();
    rst_n = 1'b0;
    standby = 1'b0;
    cfg_write = 1'b0;
    cfg_addr = '0;
    plant.vctrl = 0.0;
    #50000;
    @(negedge clk_ref8);
    rst_n = 1'b1;
    visited = '0;
  endtask

  // Nearest code by the core's own curves, and the distance that a search may leave
  function automatic int nearest_band(input real target);
    int best = 0;
    real error, best_error = 1e30;
    for (int code = 0; code < 16; code++) begin
      error = plant.vco_top / (1.0 + plant.band_step * code) - target;
      if (error < 0.0) error = -error;
      if (error < best_error) begin
        best_error = error;
        best = code;
      end
    end
    return best;
  endfunction

  function automatic int nearest_bank(input real target);
    int best = 0;
    real error, best_error = 1e30;
    for (int code = 0; code < 16; code++) begin
      error = plant.ilfd_top / (1.0 + plant.ilfd_step * code) * (1.0 + plant.ilfd_drift) - target;
      if (error < 0.0) error = -error;
      if (error < best_error) begin
        best_error = error;
        best = code;
      end
    end
    return best;
  endfunction

  function automatic real band_error(input int code);
    real error = plant.vco_top / (1.0 + plant.band_step * code) - 24.0 * plant.f_ref;
    return error < 0.0 ? -error : error;
  endfunction

  function automatic real bank_error(input int code);
    real error = plant.ilfd_top / (1.0 + plant.ilfd_step * code) * (1.0 + plant.ilfd_drift)
               - 8.0 * plant.f_ref;
    return error < 0.0 ? -error : error;
  endfunction

  // A chosen code must lie within one count (0.1%) of the nearest one.
  task automatic check_codes();
    int best_band, best_bank;
    best_band = nearest_band(24.0 * plant.f_ref);
    best_bank = nearest_bank(8.0 * plant.f_ref);
    check(band_error(band) <= band_error(best_band) + 0.002 * 24.0 * plant.f_ref,
          $sformatf("band %0d chosen, nearest is %0d", band, best_band));
    check(bank_error(ilfd_bank) <= bank_error(best_bank) + 0.002 * 8.0 * plant.f_ref,
          $sformatf("ILFD bank %0d chosen, nearest is %0d", ilfd_bank, best_bank));
    check(ilfd_tail == 6'((7'd1 << plant.trim_trip) - 7'd1),
          $sformatf("tail %b after the trim, trip at %0d units", ilfd_tail, plant.trim_trip));
  endtask

  task automatic wait_locked(input real limit, output real taken, output bit reached);
    real start = $realtime;
    reached = 1'b0;
    while (!reached && ($realtime - start) * 1e-12 < limit) begin
      @(posedge clk_ref8);
      reached = locked;
    end
    taken = ($realtime - start) * 1e-12;
  endtask

  task automatic wait_state(input int target, input int limit, output bit reached);
    int waited = 0;
    reached = 1'b0;
    while (!reached && waited < limit) begin
      @(posedge clk_ref8);
      waited++;
      reached = (dut.state == target);
    end
  endtask

  task automatic cold_start(input real reference, output bit reached);
    real taken;
    default_core(reference);
    reset_dut();
    wait_locked(COLD_START_LIMIT, taken, reached);
  endtask

  task automatic wait_tails(output bit reached);
    int waited = 0;
    reached = 1'b0;
    while (!reached && waited < 10) begin
      @(negedge clk_ref8);
      waited++;
      reached = vco_en;
    end
  endtask

  task automatic check_enables(input logic [5:0] expected, input string where);
    check({vco_en, ilfd_en, buf_en, div_en, cp_en, vctrl_preset} == expected,
          $sformatf("%s: vco ilfd buf div cp preset %b, expected %b", where,
                    {vco_en, ilfd_en, buf_en, div_en, cp_en, vctrl_preset}, expected));
  endtask

  // COLD START
  task automatic case_cold(input string name, input real reference, input int trip);
    real taken;
    bit reached;
    logic [7:0] status, count_low, count_high;
    begin_case(name);
    default_core(reference);
    plant.trim_trip = trip;
    reset_dut();
    wait_locked(COLD_START_LIMIT, taken, reached);
    check(reached, $sformatf("locked within %.1f us", COLD_START_LIMIT * 1e6));
    $display("  cold start to lock %.2f us at %.1f MHz, trip at %0d units", taken * 1e6, reference * 1e-6, trip);
    check(visited[S_TRIM] && visited[S_CENTRE] && visited[S_BAND] && visited[S_ACQUIRE],
          "trim, centre, band and acquire all ran");
    check_codes();
    check_enables(6'b111110, "in lock");
    cycles(600);
    check(locked, "still locked after two background counts");
    read_register(4'd4, status);
    check(status == 8'hC1, $sformatf("status %h, expected c1", status));
    read_register(4'd5, count_low);
    read_register(4'd6, count_high);
    check({count_high, count_low} >= 16'd2047 && {count_high, count_low} <= 16'd2049,
          $sformatf("background count %0d", {count_high, count_low}));
    end_case();
  endtask

  // CALIBRATIONS THAT CANNOT SUCCEED
  task automatic case_trim_fail();
    bit reached;
    logic [7:0] status;
    begin_case("trim_fail");
    default_core(625e6);
    plant.trim_trip = 7;
    reset_dut();
    wait_state(S_FAILED, 400, reached);
    check(reached, "failed state reached after seven tail steps");
    check(visited[S_TRIM] && !visited[S_CENTRE], "no centring after a failed trim");
    cycles(4);
    read_register(4'd4, status);
    check(status == 8'h24, $sformatf("status %h, expected 24 (trim failed, codes invalid)", status));
    check(ilfd_tail == 6'b111111, "every tail unit tried");
    check(!vco_en && !cp_en && !locked, "VCO, pump and lock off");
    end_case();
  endtask

  task automatic case_centre_fail(input string name, input real top);
    bit reached;
    logic [7:0] status;
    begin_case(name);
    default_core(625e6);
    plant.ilfd_top = top;
    reset_dut();
    wait_state(S_FAILED, 1500, reached);
    check(reached, "failed state reached");
    check(!visited[S_BAND], "no band search after a failed centring");
    cycles(4);
    read_register(4'd4, status);
    check(status == 8'h28, $sformatf("status %h, expected 28 (centre failed, codes invalid)", status));
    check(ilfd_bank == (top < 5e9 ? 4'd0 : 4'd15), $sformatf("bank %0d at the end of the range", ilfd_bank));
    check(!vco_en && !cp_en && !locked, "VCO, pump and lock off");
    end_case();
  endtask

  task automatic case_band_fail(input string name, input real top);
    bit reached;
    logic [7:0] status;
    begin_case(name);
    default_core(625e6);
    plant.vco_top = top;
    reset_dut();
    wait_state(S_FAILED, 2500, reached);
    check(reached, "failed state reached");
    check(visited[S_BAND] && !visited[S_ACQUIRE], "no acquisition after a failed band search");
    cycles(4);
    read_register(4'd4, status);
    check(status == 8'h30, $sformatf("status %h, expected 30 (band failed, codes invalid)", status));
    check(band == (top < 15e9 ? 4'd0 : 4'd15), $sformatf("band %0d at the end of the range", band));
    check(!cp_en && !locked, "pump and lock off");
    end_case();
  endtask

  // STANDBY FROM A STATE
  task automatic case_standby(input string name, input int target, input bit mid_count);
    bit reached;
    real taken, held;
    logic [3:0] kept_band, kept_bank;
    logic [5:0] kept_tail;
    logic [7:0] status;
    bit was_locked;
    int delay;
    real released;
    begin_case(name);
    default_core(625e6);
    if (target == S_FAILED)
      plant.vco_top = 14.0e9;
    reset_dut();
    if (target == S_PRESET) begin
      write_register(4'd1, 8'(nearest_band(24.0 * plant.f_ref)));
      write_register(4'd2, {1'b0, 3'd4, 4'(nearest_bank(8.0 * plant.f_ref))});
      write_register(4'd0, 8'h19);
    end

    // reach the state
    if (target == S_WAKE || target == S_CHECK || target == S_HOLD) begin
      wait_locked(COLD_START_LIMIT, taken, reached);
      standby = 1'b1;
      cycles(50);
      standby = 1'b0;
    end
    wait_state(target, 4000, reached);
    check(reached, "state reached");
    if (mid_count && target == S_CHECK) begin
      @(posedge count_en);
      @(negedge count_en);
    end else if (mid_count) begin
      wait (count_en);
      cycles(40);
    end
    was_locked = (dut.state == S_LOCKED);
    check(dut.state == target, $sformatf("standby requested in state %0d", dut.state));

    // enter standby
    standby = 1'b1;
    cycles(5);
    @(negedge clk_ref8);
    kept_band = band;
    kept_bank = ilfd_bank;
    kept_tail = ilfd_tail;
    held = plant.vctrl;
    check_enables(6'b000000, "in standby");
    check(!count_en && !locked, "count gate and locked low in standby");
    read_register(4'd4, status);
    check(status[5] == !was_locked,
          $sformatf("codes invalid bit %b after entry from %s", status[5], was_locked ? "lock" : "outside lock"));
    check(!status[1], "no loss of lock from standby");
    cycles(100);
    check({band, ilfd_bank, ilfd_tail} == {kept_band, kept_bank, kept_tail}, "codes kept in standby");
    check(plant.vctrl - held < 0.001 && held - plant.vctrl < 0.001, "vctrl held in standby");

    // wake
    standby = 1'b0;
    released = $realtime;
    visited = '0;
    if (was_locked) begin
      wait_tails(reached);
      check(reached, "tails enabled on the wake");
      check_enables(6'b111000, "wake, tails first");
      delay = 0;
      while (!div_en && delay < 20) begin
        @(negedge clk_ref8);
        delay++;
      end
      check(delay == 8, $sformatf("dividers released %0d cycles after the tails", delay));
      check_enables(6'b111100, "wake, dividers before the pump");
      while (!cp_en && delay < 40) begin
        @(negedge clk_ref8);
        delay++;
      end
      check_enables(6'b111110, "wake, pump after the feedback count");
      wait_locked(RELOCK_LIMIT, taken, reached);
      check(taken * plant.f_ref / 8.0 >= 64.0,
            $sformatf("lock declared %.0f cycles after the pump, before the freeze and 32 clean cycles",
                      taken * plant.f_ref / 8.0));
      check(reached && ($realtime - released) * 1e-12 < RELOCK_LIMIT, "locked again within 2 us of the wake");
      $display("  wake to lock %.2f us", ($realtime - released) * 1e-12 * 1e6);
      check(!visited[S_TRIM] && !visited[S_BAND], "no calibration on a wake from lock");
      check({band, ilfd_bank, ilfd_tail} == {kept_band, kept_bank, kept_tail}, "codes unchanged by the wake");
      read_register(4'd4, status);
      check(!status[1], "no loss of lock from the wake");
    end else if (target == S_PRESET) begin
      wait_locked(COLD_START_LIMIT, taken, reached);
      check(reached && visited[S_PRESET] && !visited[S_TRIM], "manual codes preset again and lock");
    end else if (target == S_FAILED) begin
      wait_state(S_FAILED, 4000, reached);
      check(reached && visited[S_TRIM], "cold start reruns and fails again");
    end else begin
      wait_locked(COLD_START_LIMIT, taken, reached);
      check(reached, "cold start after the wake locks");
      check(visited[S_TRIM] && visited[S_CENTRE] && visited[S_BAND], "wake runs every calibration");
      check_codes();
    end
    end_case();
  endtask

  // WAKE SCHEDULE
  // Cycles count the falling edges of clk_ref8 from the one after the tails rose.
  int wake_div, wake_cp, wake_gates, wake_gate_end, wake_trim;
  int wake_counts[$];
  int fb_held = 0;
  realtime last_rise, div_lag, cp_lag;

  always @(posedge clk_ref8) last_rise = $realtime;
  always @(posedge div_en) div_lag = $realtime - last_rise;
  always @(posedge cp_en) cp_lag = $realtime - last_rise;
  always @(posedge plant.fb) if (!div_en) fb_held++;

  always @(negedge clk_ref8)
    if (dut.count_done && dut.state == S_CHECK)
      wake_counts.push_back(dut.count_result);

  task automatic record_wake();
    int cycle = -1;
    logic was_div = 1'b0, was_cp = 1'b0, was_count = 1'b0;
    wake_div = -1;
    wake_cp = -1;
    wake_gates = 0;
    wake_gate_end = -1;
    wake_trim = -1;
    wake_counts.delete();
    for (int waited = 0; waited < WAKE_RECORD + 10 && cycle < WAKE_RECORD; waited++) begin
      @(negedge clk_ref8);
      if (cycle >= 0)
        cycle++;
      else if (vco_en) begin
        cycle = 0;
        fb_held = 0;
      end
      if (cycle >= 0) begin
        if (div_en && !was_div) wake_div = cycle;
        if (cp_en && !was_cp) wake_cp = cycle;
        if (count_en && !was_count) wake_gates++;
        if (!count_en && was_count) wake_gate_end = cycle;
        if (dut.state == S_TRIM && wake_trim < 0) wake_trim = cycle;
        {was_div, was_cp, was_count} = {div_en, cp_en, count_en};
      end
    end
  endtask

  function automatic string counts_text();
    string text = "none";
    foreach (wake_counts[index])
      if (index == 0)
        text = $sformatf("%0d", wake_counts[index]);
      else
        text = $sformatf("%s and %0d", text, wake_counts[index]);
    return text;
  endfunction

  task automatic sleep_from_lock();
    standby = 1'b1;
    cycles(50);
  endtask

  task automatic case_wake();
    bit reached;
    real taken;
    logic [3:0] kept_band, kept_bank;
    logic [7:0] status;
    begin_case("wake_healthy");
    cold_start(625e6, reached);
    check(reached, "cold start");
    kept_band = band;
    kept_bank = ilfd_bank;
    sleep_from_lock();
    @(negedge clk_ref8);
    standby = 1'b0;
    visited = '0;
    record_wake();
    check(wake_div == 8, $sformatf("div_en %0d cycles after the tails", wake_div));
    check(fb_held == 0, $sformatf("%0d feedback edges before div_en", fb_held));
    check(wake_gates == 2 && wake_counts.size() == 2, $sformatf("%0d gates, counts %s", wake_gates, counts_text()));
    foreach (wake_counts[index])
      check(wake_counts[index] == 8, $sformatf("wake count %0d reads %0d", index, wake_counts[index]));
    check(wake_cp > wake_gate_end && wake_gate_end > wake_div,
          $sformatf("cp_en at %0d, count gate closed at %0d", wake_cp, wake_gate_end));
    check(div_lag < 1000.0 && cp_lag < 1000.0,
          $sformatf("div_en %.0f ps and cp_en %.0f ps after a rising clk_ref8 edge", div_lag, cp_lag));
    $display("  wake: div_en at %0d, counts %s, gate closed at %0d, cp_en at %0d cycles from the tails",
             wake_div, counts_text(), wake_gate_end, wake_cp);
    wait_locked(RELOCK_LIMIT, taken, reached);
    check(reached, "locked again");
    check(WAKE_RECORD - wake_cp + taken * plant.f_ref / 8.0 >= 64.0, "lock declared after the freeze and 32 clean cycles");
    check(!visited[S_TRIM] && !visited[S_BIAS] && band == kept_band && ilfd_bank == kept_bank,
          "no calibration, codes kept");
    read_register(4'd4, status);
    check(status == 8'hC1, $sformatf("status %h, expected c1", status));
    end_case();
  endtask

  task automatic case_wake_fault(input string name, input real scale, input bit dead);
    bit reached;
    real taken;
    logic [7:0] status;
    begin_case(name);
    cold_start(625e6, reached);
    check(reached, "cold start");
    sleep_from_lock();
    plant.fb_scale = scale;
    plant.dead_dividers = dead;
    @(negedge clk_ref8);
    standby = 1'b0;
    visited = '0;
    record_wake();
    check(wake_div == 8, $sformatf("div_en %0d cycles after the tails", wake_div));
    check(wake_cp < 0 && !visited[S_HOLD], "pump never enabled");
    check(wake_trim > wake_div && wake_trim <= FAILED_WAKE_LIMIT,
          $sformatf("trim %0d cycles after the tails", wake_trim));
    check(!visited[S_BIAS] && !visited[S_LOCKWAIT], "no bias wait and no lock wait");
    read_register(4'd4, status);
    check(status[5] && !status[1], $sformatf("status %h: codes invalid, no loss of lock", status));
    $display("  %s: counts %s, trim at %0d cycles from the tails", name, counts_text(), wake_trim);
    plant.fb_scale = 1.0;
    plant.dead_dividers = 1'b0;
    wait_locked(COLD_START_LIMIT, taken, reached);
    check(reached && visited[S_CENTRE] && visited[S_BAND], "cold start after the failed wake locks");
    check_codes();
    end_case();
  endtask

  task automatic case_wake_manual();
    bit reached;
    real taken;
    logic [7:0] status;
    begin_case("wake_manual");
    default_core(625e6);
    reset_dut();
    write_register(4'd1, 8'(nearest_band(24.0 * plant.f_ref)));
    write_register(4'd2, {1'b0, 3'd3, 4'(nearest_bank(8.0 * plant.f_ref))});
    write_register(4'd0, 8'h19);
    wait_locked(COLD_START_LIMIT, taken, reached);
    check(reached, "manual codes lock");
    sleep_from_lock();
    plant.dead_dividers = 1'b1;
    @(negedge clk_ref8);
    standby = 1'b0;
    visited = '0;
    record_wake();
    check(wake_cp < 0 && visited[S_PRESET] && !visited[S_TRIM], "failed wake runs the manual preset, no trim");
    plant.dead_dividers = 1'b0;
    wait_locked(COLD_START_LIMIT, taken, reached);
    check(reached, "locked again after the preset");
    read_register(4'd4, status);
    check(status == 8'hC1, $sformatf("status %h, expected c1", status));
    end_case();
  endtask

  // STANDBY WITH THE CLOCKS GATED
  function automatic bit gates_open();
    return dut.sequencer_gate.enable || dut.register_gate.enable || dut.output_gate.enable
        || dut.counter.gate.enable;
  endfunction

  task automatic wait_gates_closed(input string where);
    int waited = 0;
    while (gates_open() && waited < 2200) begin
      @(negedge clk_ref8);
      waited++;
    end
    check(!gates_open(), $sformatf("clock gates still open %0d cycles into %s", waited, where));
  endtask

  task automatic case_standby_gated();
    bit reached;
    real taken;
    logic [1:0] kept_icp;
    logic [3:0] kept_band;
    begin_case("standby_gated");
    cold_start(625e6, reached);
    check(reached, "cold start");
    kept_icp = icp;
    kept_band = band;

    // writes reach the outputs while the gates are closed
    standby = 1'b1;
    wait_gates_closed("standby");
    write_register(4'd3, {6'b000000, ~kept_icp});
    cycles(3);
    check(icp == ~kept_icp, "pump current written in standby");
    write_register(4'd3, {6'b000000, kept_icp});
    cycles(3);
    check(icp == kept_icp, "pump current restored in standby");
    check(!gates_open(), "clock gates closed again after the writes");
    check(band == kept_band && !vco_en && !div_en, "codes and enables kept in standby");

    // release by the pin
    standby = 1'b0;
    visited = '0;
    wait_locked(RELOCK_LIMIT, taken, reached);
    check(reached && !visited[S_TRIM], "relock without calibration after the pin's release");

    // software standby, left by a register write
    write_register(4'd0, 8'h13);
    wait_gates_closed("software standby");
    write_register(4'd0, 8'h11);
    visited = '0;
    wait_locked(RELOCK_LIMIT, taken, reached);
    check(reached && !visited[S_TRIM], "relock without calibration after a register write");
    end_case();
  endtask

  // SOFTWARE STANDBY AND ENABLE
  task automatic case_register_standby();
    bit reached;
    real taken;
    logic [7:0] status;
    begin_case("register_standby");
    cold_start(625e6, reached);
    check(reached, "cold start");
    write_register(4'd0, 8'h13);
    cycles(3);
    check_enables(6'b000000, "software standby");
    write_register(4'd0, 8'h11);
    visited = '0;
    wait_locked(RELOCK_LIMIT, taken, reached);
    check(reached && !visited[S_TRIM], "relock without calibration");
    write_register(4'd0, 8'h10);
    cycles(4);
    check_enables(6'b000000, "disabled");
    read_register(4'd4, status);
    check(status[5], "codes invalid when disabled");
    write_register(4'd0, 8'h11);
    visited = '0;
    wait_locked(COLD_START_LIMIT, taken, reached);
    check(reached && visited[S_TRIM], "enable runs a cold start");
    end_case();
  endtask

  // BACKGROUND COUNT GATE SWEPT OVER A FEEDBACK PERIOD
  task automatic case_gate_sweep();
    bit reached;
    int lowest = 9999, highest = 0;
    logic [7:0] status;
    begin_case("gate_sweep");
    cold_start(625e6, reached);
    check(reached, "cold start");
    for (int step = 0; step <= 32; step++) begin
      @(posedge dut.count_done);
      plant.gate_delay = 50.0 * step;
      repeat (2) begin
        @(posedge dut.count_done);
        #1;
        if (dut.count_result < lowest) lowest = dut.count_result;
        if (dut.count_result > highest) highest = dut.count_result;
      end
      check(locked, $sformatf("locked with the gate %.0f ps late", plant.gate_delay));
    end
    read_register(4'd4, status);

    // Dwell with the gate on the feedback edge, where jitter moves the count.
    // clk_ref8 lags the reference by 100 ps in the core model.
    plant.jitter = 10.0;
    @(posedge dut.count_done);
    plant.gate_delay = plant.lock_offset - 100.0;
    repeat (8) begin
      @(posedge dut.count_done);
      #1;
      if (dut.count_result < lowest) lowest = dut.count_result;
      if (dut.count_result > highest) highest = dut.count_result;
      check(locked, "locked with the gate on a feedback edge");
    end
    read_register(4'd4, status);
    check(!status[1], "no loss of lock over the sweep");
    check(lowest >= 2047 && highest <= 2049, $sformatf("counts %0d to %0d", lowest, highest));
    check(lowest < highest, "the gate on a feedback edge moved the count");
    $display("  background counts %0d to %0d over the sweep", lowest, highest);
    end_case();
  endtask

  // LOOP OFF IN FREQUENCY WITH A QUIET LOCK DETECTOR
  task automatic case_frequency(input string name, input real error);
    bit reached;
    real taken;
    logic [7:0] status;
    begin_case(name);
    cold_start(625e6, reached);
    check(reached, "cold start");
    plant.quiet_lockdet = 1'b1;
    plant.freq_error = error;
    visited = '0;
    wait_state(S_TRIM, 700, reached);
    check(reached, "background count reruns the calibration");
    read_register(4'd4, status);
    check(status[1], "loss-of-lock bit set");
    plant.quiet_lockdet = 1'b0;
    plant.freq_error = 0.0;
    wait_locked(COLD_START_LIMIT, taken, reached);
    check(reached, "locked again");
    end_case();
  endtask

  // ILFD DRIFT
  task automatic case_drift();
    bit reached;
    real taken;
    logic [3:0] first_bank;
    logic [7:0] status;
    begin_case("ilfd_drift");
    cold_start(625e6, reached);
    check(reached, "cold start");
    first_bank = ilfd_bank;
    plant.ilfd_drift = 0.05;
    visited = '0;
    wait_state(S_TRIM, 200, reached);
    check(reached, "loss of lock starts the trim");
    wait_locked(COLD_START_LIMIT, taken, reached);
    check(reached, "locked again");
    check(visited[S_CENTRE] && visited[S_BAND], "centre and band rerun");
    check(ilfd_bank >= first_bank + 3, $sformatf("bank moved from %0d to %0d", first_bank, ilfd_bank));
    check_codes();
    read_register(4'd4, status);
    check(status == 8'hC3, $sformatf("status %h, expected c3 (locked, sticky loss)", status));
    write_register(4'd4, 8'h02);
    read_register(4'd4, status);
    check(status == 8'hC1, $sformatf("status %h after clearing the sticky bit", status));
    end_case();
  endtask

  // PHASE SLIP AND A SHORT FLAG BURST
  task automatic case_slip();
    bit reached;
    real taken;
    logic [7:0] status;
    begin_case("phase_slip");
    cold_start(625e6, reached);
    check(reached, "cold start");
    plant.forced_bad = 8;
    visited = '0;
    cycles(20);
    read_register(4'd4, status);
    check(status[1] && !status[0], "loss of lock after a slip");
    check(visited[S_TRIM], "slip reruns the calibration");
    wait_locked(COLD_START_LIMIT, taken, reached);
    check(reached, "locked again");
    end_case();
  endtask

  // Four cycles of forced flags reach the sequencer as three flagged cycles in a
  // row, the most that lock survives. The bench measures the run it produced.
  task automatic case_glitch();
    bit reached;
    int run = 0, longest = 0;
    logic [7:0] status;
    begin_case("phase_glitch");
    cold_start(625e6, reached);
    check(reached, "cold start");
    plant.forced_bad = GLITCH_CYCLES;
    repeat (40) begin
      @(posedge clk_ref8);
      #1;
      run = dut.bad_sync ? run + 1 : 0;
      if (run > longest) longest = run;
    end
    check(longest == 3, $sformatf("%0d flagged cycles in a row reached the sequencer", longest));
    read_register(4'd4, status);
    check(!status[1] && locked, "lock kept");
    end_case();
  endtask

  task automatic case_timeout();
    bit reached;
    real taken;
    logic [7:0] status;
    begin_case("lock_timeout");
    default_core(625e6);
    reset_dut();
    wait_state(S_LOCKWAIT, 4000, reached);
    check(reached, "lock wait reached");
    plant.forced_bad = 2200;
    visited = '0;
    wait_state(S_TRIM, 2100, reached);
    check(reached, "a lock wait of 2047 cycles with flags reruns the calibration");
    read_register(4'd4, status);
    check(status[1] && !visited[S_LOCKED], "loss-of-lock bit set, never locked");
    wait_locked(COLD_START_LIMIT, taken, reached);
    check(reached, "locked once the flags stop");
    end_case();
  endtask

  task automatic case_no_relock();
    bit reached;
    real taken;
    logic [3:0] kept_band;
    logic [7:0] status;
    begin_case("no_relock");
    cold_start(625e6, reached);
    check(reached, "cold start");
    write_register(4'd0, 8'h01);
    kept_band = band;
    plant.forced_bad = 8;
    visited = '0;
    cycles(20);
    check(!locked, "lock dropped");
    wait_locked(2e-6, taken, reached);
    check(reached, "lock declared again without a calibration");
    check(!visited[S_TRIM] && band == kept_band, "no calibration with relock off");
    read_register(4'd4, status);
    check(status[1], "loss-of-lock bit set");
    end_case();
  endtask

  // MANUAL CODES
  task automatic case_manual();
    bit reached;
    real taken;
    logic [7:0] value;
    logic [3:0] good_band, good_bank;
    begin_case("manual_codes");
    default_core(625e6);
    good_band = 4'(nearest_band(24.0 * plant.f_ref));
    good_bank = 4'(nearest_bank(8.0 * plant.f_ref));
    reset_dut();
    write_register(4'd1, {4'd0, good_band});
    write_register(4'd2, {1'b0, 3'd4, good_bank});
    write_register(4'd3, 8'h01);
    write_register(4'd0, 8'h1D);
    visited = '0;
    cycles(2);
    check(band == good_band && ilfd_bank == good_bank && ilfd_tail == 6'b001111,
          $sformatf("outputs follow the registers: band %0d bank %0d tail %b", band, ilfd_bank, ilfd_tail));
    check(icp == 2'd1, "pump current code from the register");
    wait_locked(COLD_START_LIMIT, taken, reached);
    check(reached, "manual codes lock");
    check(!visited[S_TRIM] && !visited[S_BAND], "no calibration in manual mode");
    read_register(4'd1, value);
    check(value == {4'd0, good_band}, $sformatf("band reads %h", value));
    read_register(4'd2, value);
    check(value == {1'b0, 3'd4, good_bank}, $sformatf("ilfd reads %h", value));
    read_register(4'd3, value);
    check(value == 8'h01, $sformatf("icp reads %h", value));
    read_register(4'd0, value);
    check(value == 8'h19, $sformatf("ctrl reads %h", value));
    write_register(4'd2, {1'b0, 3'd7, good_bank});
    cycles(2);
    check(ilfd_tail == 6'b111111, "tail code above six units clipped");
    end_case();
  endtask

  // RESET DURING A CALIBRATION
  task automatic case_reset(input string name, input int target);
    bit reached;
    real taken;
    begin_case(name);
    default_core(625e6);
    reset_dut();
    wait_state(target, 4000, reached);
    check(reached, "state reached");
    wait (count_en);
    cycles(30);
    rst_n = 1'b0;
    #1000;
    check_enables(6'b000000, "in reset");
    check(!count_en && !locked && !lock_clr, "count gate, locked and lock_clr low in reset");
    #50000;
    @(negedge clk_ref8);
    rst_n = 1'b1;
    visited = '0;
    wait_locked(COLD_START_LIMIT, taken, reached);
    check(reached, "cold start after the reset locks");
    check_codes();
    end_case();
  endtask

  // CASES
  initial begin
    default_core(625e6);

    // The lowest reference with the longest trim is the slowest start.
    case_cold("cold_mid", 625e6, 4);
    case_cold("cold_low", 612.5e6, 6);
    case_cold("cold_high", 637.5e6, 1);

    case_trim_fail();
    case_centre_fail("centre_fail_slow", 4.6e9);
    case_centre_fail("centre_fail_fast", 6.0e9);
    case_band_fail("band_fail_slow", 14.0e9);
    case_band_fail("band_fail_fast", 17.5e9);

    case_standby("standby_bias", S_BIAS, 1'b0);
    case_standby("standby_trim", S_TRIM, 1'b0);
    case_standby("standby_centre", S_CENTRE, 1'b1);
    case_standby("standby_band", S_BAND, 1'b1);
    case_standby("standby_acquire", S_ACQUIRE, 1'b0);
    case_standby("standby_lockwait", S_LOCKWAIT, 1'b0);
    case_standby("standby_locked", S_LOCKED, 1'b0);
    case_standby("standby_failed", S_FAILED, 1'b0);
    case_standby("standby_preset", S_PRESET, 1'b0);
    case_standby("standby_wake", S_WAKE, 1'b0);
    case_standby("standby_check", S_CHECK, 1'b1);
    case_standby("standby_hold", S_HOLD, 1'b0);
    case_wake();
    case_wake_fault("wake_no_feedback", 1.0, 1'b1);
    case_wake_fault("wake_slow_feedback", 7.0 / 8.0, 1'b0);
    case_wake_fault("wake_fast_feedback", 9.0 / 8.0, 1'b0);
    case_wake_fault("wake_ilfd_by_4", 0.75, 1'b0);
    case_wake_manual();
    case_register_standby();
    case_standby_gated();

    case_gate_sweep();
    case_frequency("frequency_high", 0.002);
    case_frequency("frequency_low", -0.002);
    case_drift();
    case_slip();
    case_glitch();
    case_timeout();
    case_no_relock();
    case_manual();
    case_reset("reset_centre", S_CENTRE);
    case_reset("reset_band", S_BAND);

    foreach (failed_cases[index])
      $display("failed case: %s", failed_cases[index]);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
