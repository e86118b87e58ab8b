`timescale 1ps/1ps
// Start-up sequencer, calibration, lock detection, standby and register block of vielock.
module vielock_ctrl (
  input  logic       clk_ref8,
  input  logic       rst_n,
  input  logic       standby,
  input  logic [3:0] cfg_addr,
  input  logic [7:0] cfg_wdata,
  input  logic       cfg_write,
  output logic [7:0] cfg_rdata,
  output logic       locked,
  input  logic       peak_hi,
  input  logic       phase_bad,
  input  logic [2:0] fbcount,
  output logic [3:0] band,
  output logic [3:0] ilfd_bank,
  output logic [5:0] ilfd_tail,
  output logic [1:0] icp,
  output logic       vco_en,
  output logic       ilfd_en,
  output logic       buf_en,
  output logic       div_en,
  output logic       count_en,
  output logic       cp_en,
  output logic       vctrl_preset,
  output logic       lock_clr
);

  // TIMING IN CLK_REF8 CYCLES
  localparam logic [11:0] BIAS_CYCLES = 12'd79;      // 1.0 us
  localparam logic [11:0] TRIM_CYCLES = 12'd24;      // 0.3 us a tail unit
  localparam logic [11:0] SETTLE_CYCLES = 12'd16;    // before each calibration count
  localparam logic [11:0] PRESET_CYCLES = 12'd79;    // manual codes, filter preset settles
  localparam logic [11:0] ACQUIRE_CYCLES = 12'd157;  // 2.0 us
  localparam logic [11:0] WAKE_CYCLES = 12'd8;
  localparam logic [11:0] RELEASE_CYCLES = 12'd2;    // dividers run a whole cycle before the first gate
  localparam logic [11:0] FREEZE_CYCLES = 12'd35;    // 32 after cp_en, plus its flop and the synchroniser
  localparam logic [11:0] LOCK_TIMEOUT = 12'd2047;   // 26 us without lock counts as a loss
  localparam logic [5:0] LOCK_CYCLES = 6'd32;
  localparam logic [1:0] UNLOCK_CYCLES = 2'd3;       // four flagged in a row, counted from zero

  // COUNT TARGETS
  localparam logic [12:0] TARGET = 13'd1024;            // 128 cycles of ref/8, 8 feedback cycles each
  localparam logic [12:0] BACKGROUND_TARGET = 13'd2048;
  localparam logic [12:0] BACKGROUND_TOLERANCE = 13'd1; // a gate on a feedback edge reads one off
  localparam logic [13:0] CENTRE_TOLERANCE = 14'd16;    // 1.6%, above half an ILFD bank step
  localparam logic [13:0] BAND_TOLERANCE = 14'd10;      // 1%, vctrl about 0.3 V from the preset
  localparam logic [2:0] TAIL_UNITS = 3'd6;

  // A one-cycle gate whose edge sits on a feedback edge reads one off at either
  // end, so each wake count may read 7 to 9. Both gates sit at nearly the same
  // feedback phase, so a sum outside 15 to 17 is a rate one count off in every
  // cycle (7/8 or 9/8 of the reference) and fails.
  localparam logic [12:0] WAKE_LOW = 13'd7;
  localparam logic [12:0] WAKE_HIGH = 13'd9;
  localparam logic [12:0] WAKE_SUM_LOW = 13'd15;
  localparam logic [12:0] WAKE_SUM_HIGH = 13'd17;

  typedef enum logic [3:0] {
    S_OFF, S_BIAS, S_TRIM, S_CENTRE, S_BAND, S_PRESET, S_ACQUIRE, S_LOCKWAIT,
    S_LOCKED, S_FAILED, S_STANDBY, S_WAKE, S_HOLD, S_CHECK
  } state_t;

  // RESET SYNCHRONISER
  logic [1:0] reset_chain;
  logic reset_n;

  always_ff @(posedge clk_ref8 or negedge rst_n)
    if (!rst_n)
      reset_chain <= 2'b00;
    else
      reset_chain <= {reset_chain[0], 1'b1};

  assign reset_n = reset_chain[1];

  // ASYNCHRONOUS INPUTS
  logic standby_sync, peak_sync, bad_sync;

  vielock_sync #(.WIDTH(3)) input_sync (
    .clk(clk_ref8), .rst_n(reset_n),
    .d({standby, peak_hi, phase_bad}), .q({standby_sync, peak_sync, bad_sync})
  );

  // REGISTERS
  logic ctrl_enable, ctrl_standby, ctrl_manual, ctrl_relock;
  logic start_request;
  logic [3:0] manual_band, manual_bank;
  logic [2:0] manual_tail;
  logic [1:0] icp_code;
  logic lol_sticky, trim_failed, centre_failed, band_failed, codes_invalid;
  logic [15:0] last_count;

  // SEQUENCER STATE
  state_t state;
  logic [11:0] timer;
  logic [3:0] band_code, bank_code;
  logic [2:0] tail_units;
  logic [1:0] search_bit;
  logic [3:0] search_result;
  logic search_final;
  logic measuring;
  logic [3:0] known_code;
  logic [12:0] known_count;
  logic [5:0] clean_run;
  logic [1:0] bad_run;
  logic check_second;
  logic [3:0] check_first;

  // COUNTER
  logic count_start, count_allow, count_idle, count_done;
  logic [12:0] count_result;
  logic [8:0] count_window;

  assign count_allow = (state == S_CENTRE) || (state == S_BAND) || (state == S_LOCKED)
                    || (state == S_CHECK);
  assign count_start = ((state == S_CENTRE || state == S_BAND || state == S_CHECK) && !measuring && timer == 0)
                     || (state == S_LOCKED);
  assign count_window = (state == S_LOCKED) ? 9'd255 : (state == S_CHECK) ? 9'd0 : 9'd127;

  vielock_count counter (
    .clk(clk_ref8), .rst_n(reset_n), .fbcount(fbcount),
    .start(count_start), .allow(count_allow), .window(count_window),
    .run(state != S_STANDBY && state != S_OFF),
    .idle(count_idle), .count_en(count_en), .done(count_done), .result(count_result)
  );

  // SEARCH ARITHMETIC
  logic [13:0] count_error, known_error;
  logic count_high, count_nearer;
  logic [3:0] search_keep, search_trial;

  function automatic logic [13:0] distance(input logic [12:0] value, input logic [12:0] target);
    return (value > target) ? {1'b0, value - target} : {1'b0, target - value};
  endfunction

  // Both codes step the capacitance up, so a count above the target keeps the bit.
  assign count_error = distance(count_result, TARGET);
  assign known_error = distance(known_count, TARGET);
  assign count_high = count_result > TARGET;
  assign count_nearer = (count_error < known_error)
                     || (count_error == known_error && search_trial < known_code);
  assign search_trial = (state == S_BAND) ? band_code : bank_code;
  assign search_keep = count_high ? search_trial : search_result;

  // WAKE COUNT
  logic [12:0] check_sum;
  logic check_good;

  assign check_sum = count_result + {9'd0, check_first};
  assign check_good = count_result >= WAKE_LOW && count_result <= WAKE_HIGH
                   && (!check_second || (check_sum >= WAKE_SUM_LOW && check_sum <= WAKE_SUM_HIGH));

  // SEQUENCER
  logic standby_request;
  logic lock_lost;
  logic background_off;

  assign standby_request = standby_sync || ctrl_standby;
  assign background_off = count_result > BACKGROUND_TARGET + BACKGROUND_TOLERANCE
                       || count_result < BACKGROUND_TARGET - BACKGROUND_TOLERANCE;
  assign lock_lost = (state == S_LOCKED)
                  && ((bad_sync && bad_run == UNLOCK_CYCLES) || (count_done && background_off));

  // The sequencer's clock stops only where none of its registers can change,
  // in a settled standby or while disabled. It wakes on the standby release.
  logic sequencer_hold, sequencer_enable, sequencer_clock;

  assign sequencer_hold = (state == S_STANDBY && standby_request && ctrl_enable)
                       || (state == S_OFF && !ctrl_enable && codes_invalid);
  assign sequencer_enable = !sequencer_hold || count_done || timer != 0 || cfg_write;

  vielock_gate sequencer_gate (.clk(clk_ref8), .enable(sequencer_enable), .gated(sequencer_clock));

  always_ff @(posedge sequencer_clock or negedge reset_n)
    if (!reset_n) begin
      state <= S_BIAS;
      timer <= BIAS_CYCLES - 12'd1;
      band_code <= 4'd8;
      bank_code <= 4'd8;
      tail_units <= '0;
      search_bit <= 2'd3;
      search_result <= '0;
      search_final <= 1'b0;
      measuring <= 1'b0;
      known_code <= '0;
      known_count <= '0;
      clean_run <= '0;
      bad_run <= '0;
      check_second <= 1'b0;
      check_first <= '0;
      lol_sticky <= 1'b0;
      trim_failed <= 1'b0;
      centre_failed <= 1'b0;
      band_failed <= 1'b0;
      codes_invalid <= 1'b1;
      last_count <= '0;
    end else begin
      if (count_done)
        last_count <= {3'b000, count_result};
      if (timer != 0)
        timer <= timer - 12'd1;

      if (cfg_write && cfg_addr == 4'd4 && cfg_wdata[1])
        lol_sticky <= 1'b0;

      if (!ctrl_enable) begin
        state <= S_OFF;
        codes_invalid <= 1'b1;
      end else if (standby_request && state != S_STANDBY && state != S_OFF) begin
        // Codes found by a calibration that did not reach lock are not trusted after a wake.
        state <= S_STANDBY;
        if (state != S_LOCKED)
          codes_invalid <= 1'b1;
      end else if (start_request && state != S_STANDBY && state != S_OFF) begin
        codes_invalid <= 1'b1;
        trim_failed <= 1'b0;
        centre_failed <= 1'b0;
        band_failed <= 1'b0;
        if (ctrl_manual) begin
          state <= S_PRESET;
          timer <= PRESET_CYCLES - 12'd1;
        end else begin
          state <= S_TRIM;
          timer <= TRIM_CYCLES - 12'd1;
          tail_units <= '0;
        end
      end else if (lock_lost) begin
        lol_sticky <= 1'b1;
        if (!ctrl_relock) begin
          state <= S_LOCKWAIT;
          timer <= LOCK_TIMEOUT;
          clean_run <= '0;
        end else if (ctrl_manual) begin
          state <= S_PRESET;
          timer <= PRESET_CYCLES - 12'd1;
        end else begin
          state <= S_TRIM;
          timer <= TRIM_CYCLES - 12'd1;
          tail_units <= '0;
          codes_invalid <= 1'b1;
          trim_failed <= 1'b0;
          centre_failed <= 1'b0;
          band_failed <= 1'b0;
        end
      end else begin
        case (state)
          S_OFF:
            if (standby_request) begin
              state <= S_STANDBY;
            end else begin
              state <= S_BIAS;
              timer <= BIAS_CYCLES - 12'd1;
            end

          S_BIAS:
            if (timer == 0) begin
              trim_failed <= 1'b0;
              centre_failed <= 1'b0;
              band_failed <= 1'b0;
              if (ctrl_manual) begin
                state <= S_PRESET;
                timer <= PRESET_CYCLES - 12'd1;
              end else begin
                state <= S_TRIM;
                timer <= TRIM_CYCLES - 12'd1;
                tail_units <= '0;
              end
            end

          // Tail trim, one unit a step until the peak detector trips
          S_TRIM:
            if (timer == 0) begin
              if (peak_sync) begin
                state <= S_CENTRE;
                timer <= SETTLE_CYCLES - 12'd1;
                bank_code <= 4'd8;
                search_bit <= 2'd3;
                search_result <= '0;
                search_final <= 1'b0;
                measuring <= 1'b0;
              end else if (tail_units == TAIL_UNITS) begin
                trim_failed <= 1'b1;
                state <= S_FAILED;
              end else begin
                tail_units <= tail_units + 3'd1;
                timer <= TRIM_CYCLES - 12'd1;
              end
            end

          // Successive approximation on the ILFD bank, then on the VCO band
          S_CENTRE, S_BAND:
            if (count_start && count_idle) begin
              measuring <= 1'b1;
            end else if (count_done) begin
              measuring <= 1'b0;
              timer <= SETTLE_CYCLES - 12'd1;
              if (!search_final) begin
                search_result <= search_keep;
                if (search_bit != 0) begin
                  search_bit <= search_bit - 2'd1;
                  if (state == S_BAND)
                    band_code <= search_keep | (4'd1 << (search_bit - 2'd1));
                  else
                    bank_code <= search_keep | (4'd1 << (search_bit - 2'd1));
                end else begin
                  known_code <= search_trial;
                  known_count <= count_result;
                  search_final <= 1'b1;
                  // Nothing lies above code 15 to compare with, so code 15 is counted again.
                  if (!(count_high && search_trial == 4'd15)) begin
                    if (state == S_BAND)
                      band_code <= count_high ? search_trial + 4'd1 : search_trial - 4'd1;
                    else
                      bank_code <= count_high ? search_trial + 4'd1 : search_trial - 4'd1;
                  end
                end
              end else begin
                if (state == S_BAND) begin
                  if (!count_nearer)
                    band_code <= known_code;
                  if ((count_nearer ? count_error : known_error) > BAND_TOLERANCE) begin
                    band_failed <= 1'b1;
                    state <= S_FAILED;
                  end else begin
                    codes_invalid <= 1'b0;
                    state <= S_ACQUIRE;
                    timer <= ACQUIRE_CYCLES - 12'd1;
                  end
                end else begin
                  if (!count_nearer)
                    bank_code <= known_code;
                  if ((count_nearer ? count_error : known_error) > CENTRE_TOLERANCE) begin
                    centre_failed <= 1'b1;
                    state <= S_FAILED;
                  end else begin
                    state <= S_BAND;
                    band_code <= 4'd8;
                    search_bit <= 2'd3;
                    search_result <= '0;
                    search_final <= 1'b0;
                  end
                end
              end
            end

          S_PRESET:
            if (timer == 0) begin
              codes_invalid <= 1'b0;
              state <= S_ACQUIRE;
              timer <= ACQUIRE_CYCLES - 12'd1;
            end

          S_ACQUIRE:
            if (timer == 0) begin
              state <= S_LOCKWAIT;
              timer <= LOCK_TIMEOUT;
              clean_run <= '0;
            end

          // Lock after 32 clean cycles in a row
          S_LOCKWAIT:
            if (bad_sync) begin
              clean_run <= '0;
              if (timer == 0) begin
                lol_sticky <= 1'b1;
                timer <= LOCK_TIMEOUT;
                if (ctrl_relock) begin
                  if (ctrl_manual) begin
                    state <= S_PRESET;
                    timer <= PRESET_CYCLES - 12'd1;
                  end else begin
                    state <= S_TRIM;
                    timer <= TRIM_CYCLES - 12'd1;
                    tail_units <= '0;
                    codes_invalid <= 1'b1;
                  end
                end
              end
            end else if (clean_run == LOCK_CYCLES - 6'd1) begin
              state <= S_LOCKED;
              bad_run <= '0;
            end else begin
              clean_run <= clean_run + 6'd1;
            end

          S_LOCKED:
            if (bad_sync)
              bad_run <= bad_run + 2'd1;
            else
              bad_run <= '0;

          S_STANDBY:
            if (!standby_request) begin
              if (codes_invalid) begin
                state <= S_BIAS;
                timer <= BIAS_CYCLES - 12'd1;
              end else begin
                state <= S_WAKE;
                timer <= WAKE_CYCLES - 12'd1;
              end
            end

          S_WAKE:
            if (timer == 0) begin
              state <= S_CHECK;
              timer <= RELEASE_CYCLES - 12'd1;
              measuring <= 1'b0;
              check_second <= 1'b0;
            end

          // Two one-cycle counts of the feedback before the pump is enabled. A
          // failed count starts at the trim (or the manual preset), since the
          // bias stayed on through standby.
          S_CHECK:
            if (count_start && count_idle) begin
              measuring <= 1'b1;
            end else if (count_done) begin
              measuring <= 1'b0;
              if (!check_good) begin
                codes_invalid <= 1'b1;
                trim_failed <= 1'b0;
                centre_failed <= 1'b0;
                band_failed <= 1'b0;
                if (ctrl_manual) begin
                  state <= S_PRESET;
                  timer <= PRESET_CYCLES - 12'd1;
                end else begin
                  state <= S_TRIM;
                  timer <= TRIM_CYCLES - 12'd1;
                  tail_units <= '0;
                end
              end else if (!check_second) begin
                check_second <= 1'b1;
                check_first <= count_result[3:0];
              end else begin
                state <= S_HOLD;
                timer <= FREEZE_CYCLES - 12'd1;
              end
            end

          // Pump on, lock detector still frozen
          S_HOLD:
            if (timer == 0) begin
              state <= S_LOCKWAIT;
              timer <= LOCK_TIMEOUT;
              clean_run <= '0;
            end

          default: ;
        endcase
      end
    end

  // REGISTER WRITES
  logic register_clock;

  vielock_gate register_gate (.clk(clk_ref8), .enable(cfg_write || start_request), .gated(register_clock));

  always_ff @(posedge register_clock or negedge reset_n)
    if (!reset_n) begin
      ctrl_enable <= 1'b1;
      ctrl_standby <= 1'b0;
      ctrl_manual <= 1'b0;
      ctrl_relock <= 1'b1;
      start_request <= 1'b0;
      manual_band <= 4'd8;
      manual_bank <= 4'd8;
      manual_tail <= 3'd6;
      icp_code <= 2'd2;
    end else begin
      start_request <= 1'b0;
      if (cfg_write)
        case (cfg_addr)
          4'd0: begin
            ctrl_enable <= cfg_wdata[0];
            ctrl_standby <= cfg_wdata[1];
            start_request <= cfg_wdata[2];
            ctrl_manual <= cfg_wdata[3];
            ctrl_relock <= cfg_wdata[4];
          end
          4'd1: manual_band <= cfg_wdata[3:0];
          4'd2: begin
            manual_bank <= cfg_wdata[3:0];
            manual_tail <= (cfg_wdata[6:4] > TAIL_UNITS) ? TAIL_UNITS : cfg_wdata[6:4];
          end
          4'd3: icp_code <= cfg_wdata[1:0];
          default: ;
        endcase
    end

  // REGISTER READS
  logic [1:0] phase;

  always_comb
    case (state)
      S_BIAS, S_TRIM, S_CENTRE, S_BAND, S_PRESET: phase = 2'd1;
      S_ACQUIRE, S_LOCKWAIT, S_WAKE, S_CHECK,
      S_HOLD:                                      phase = 2'd2;
      S_LOCKED:                                    phase = 2'd3;
      default:                                     phase = 2'd0;
    endcase

  logic [2:0] tail_count;

  always_comb begin
    tail_count = '0;
    for (int unit = 0; unit < TAIL_UNITS; unit++)
      tail_count = tail_count + 3'(ilfd_tail[unit]);
  end

  always_comb
    case (cfg_addr)
      4'd0:    cfg_rdata = {3'b000, ctrl_relock, ctrl_manual, 1'b0, ctrl_standby, ctrl_enable};
      4'd1:    cfg_rdata = {4'b0000, band};
      4'd2:    cfg_rdata = {1'b0, tail_count, ilfd_bank};
      4'd3:    cfg_rdata = {6'b000000, icp_code};
      4'd4:    cfg_rdata = {phase, codes_invalid, band_failed, centre_failed, trim_failed,
                            lol_sticky, locked};
      4'd5:    cfg_rdata = last_count[7:0];
      4'd6:    cfg_rdata = last_count[15:8];
      default: cfg_rdata = 8'h00;
    endcase

  // LOCK DETECTOR CLEAR
  // lock_clr follows the high half of clk_ref8, so lockdet collects flags over
  // the low half and is read at the rising edge. The gating flop changes on the
  // falling edge while the clock is low, which keeps runt pulses off lock_clr.
  logic clear_enable;

  always_ff @(negedge clk_ref8 or negedge reset_n)
    if (!reset_n)
      clear_enable <= 1'b0;
    else
      clear_enable <= 1'b1;

  assign lock_clr = clk_ref8 & clear_enable;

  // OUTPUTS
  // Every enable and code leaves a flop, so the analog blocks never see a decoding glitch.
  logic [2:0] tail_select;
  logic [5:0] enables_next;
  logic [3:0] band_next, bank_next;
  logic [5:0] tail_next;
  logic output_change, output_clock;

  assign tail_select = ctrl_manual ? manual_tail : tail_units;

  always_comb
    case (state)
      S_BIAS:                          enables_next = 6'b000001;
      S_TRIM, S_CENTRE:                enables_next = 6'b010101;
      S_BAND, S_PRESET:                enables_next = 6'b111101;
      S_ACQUIRE, S_LOCKWAIT, S_LOCKED,
      S_HOLD:                          enables_next = 6'b111110;
      S_WAKE:                          enables_next = 6'b111000;
      S_CHECK:                         enables_next = 6'b111100;
      S_FAILED:                        enables_next = band_failed ? 6'b111101 : 6'b010101;
      default:                         enables_next = 6'b000000;
    endcase

  assign band_next = ctrl_manual ? manual_band : band_code;
  assign bank_next = ctrl_manual ? manual_bank : bank_code;
  assign tail_next = 6'((7'd1 << tail_select) - 7'd1);

  // Clocked only on a change
  assign output_change = {enables_next, state == S_LOCKED, band_next, bank_next, tail_next, icp_code}
                      != {vco_en, ilfd_en, buf_en, div_en, cp_en, vctrl_preset, locked, band, ilfd_bank, ilfd_tail, icp};

  vielock_gate output_gate (.clk(clk_ref8), .enable(output_change), .gated(output_clock));

  always_ff @(posedge output_clock or negedge reset_n)
    if (!reset_n) begin
      {vco_en, ilfd_en, buf_en, div_en, cp_en, vctrl_preset} <= '0;
      locked <= 1'b0;
      band <= 4'd8;
      ilfd_bank <= 4'd8;
      ilfd_tail <= '0;
      icp <= 2'd2;
    end else begin
      {vco_en, ilfd_en, buf_en, div_en, cp_en, vctrl_preset} <= enables_next;
      locked <= (state == S_LOCKED);
      band <= band_next;
      ilfd_bank <= bank_next;
      ilfd_tail <= tail_next;
      icp <= icp_code;
    end

endmodule
