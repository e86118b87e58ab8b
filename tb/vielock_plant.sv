`timescale 1ps/1ps
// Behavioural model of the vielock core that closes the loops around vielock_ctrl.
module vielock_plant (
  output logic       clk_ref8,
  output logic       peak_hi,
  output logic       phase_bad,
  output logic [2:0] fbcount,
  input  logic [3:0] band,
  input  logic [3:0] ilfd_bank,
  input  logic [5:0] ilfd_tail,
  input  logic       vco_en,
  input  logic       ilfd_en,
  input  logic       buf_en,
  input  logic       div_en,
  input  logic       count_en,
  input  logic       cp_en,
  input  logic       vctrl_preset,
  input  logic       lock_clr
);

  // KNOBS
  real f_ref = 625e6;
  real ilfd_top = 5.25e9;        // free-running at bank 0
  real ilfd_step = 0.01;         // per bank code
  real ilfd_range = 0.08;        // whole locking range over the centre
  real ilfd_drift = 0.0;
  int  trim_trip = 3;            // tail units that reach the peak detector's trip
  real vco_top = 15.9e9;         // band 0 at vctrl 0.6 V
  real band_step = 0.0075;
  real kvco = 500e6;
  real pull = 0.35;              // share of the VCO's offset that pulls an unlocked ILFD
  real gate_delay = 200.0;       // ps from count_en to the prescaler's gate
  real lock_offset = 300.0;      // ps from a reference edge to the feedback edge in lock
  real jitter = 3.0;             // ps peak, uniform
  real freq_error = 0.0;         // feedback offset in a loop that the lock detector misses
  real fb_scale = 1.0;           // feedback rate outside lock against a healthy divider chain
  bit  dead_dividers = 1'b0;     // dividers released but silent
  real divider_start = 1000.0;   // ps from div_en to the dividers' first output
  bit  quiet_lockdet = 1'b0;
  int  forced_bad = 0;           // clk_ref8 cycles of forced phase_bad
  int  seed = 7;

  localparam real RAIL_LOW = 0.2;
  localparam real RAIL_HIGH = 1.0;
  localparam real PRESET_TAU = 150e-9;
  localparam real LOOP_TAU = 250e-9;
  localparam real PHASE_SETTLE = 300e-9;

  // STATE
  real vctrl = 0.0;
  real vctrl_target = 0.6;
  real f_free, f_vco, f_fb;
  bit  ilfd_locked = 1'b0;
  bit  phase_locked = 1'b0;
  real pump_on_time = 0.0;
  int  tail_units;

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic real band_frequency();
    return vco_top / (1.0 + band_step * band);
  endfunction

  // DIVIDER CLOCK GATE
  // f_fb is the rate the chain would give, and the feedback runs only while the
  // dividers' clock is released.
  logic dividers_on = 1'b0;

  always @(div_en)
    dividers_on <= #(divider_start) div_en;

  function automatic bit fb_running();
    return dividers_on && f_fb > 0.0;
  endfunction

  // REFERENCE AND ITS PRESCALER
  logic ref_clk = 1'b0;
  real ref_next = 0.0;
  logic [1:0] ref_count = '0;

  initial
    forever begin
      ref_next = ref_next + 0.5e12 / f_ref;
      #(ref_next - $realtime) ref_clk = ~ref_clk;
    end

  initial clk_ref8 = 1'b0;

  always @(posedge ref_clk) begin
    ref_count <= ref_count + 2'd1;
    if (ref_count == 2'd3)
      clk_ref8 <= #100 ~clk_ref8;
  end

  // PEAK DETECTOR
  always_comb begin
    tail_units = 0;
    for (int unit = 0; unit < 6; unit++)
      tail_units = tail_units + ilfd_tail[unit];
  end

  initial peak_hi = 1'b0;
  always @(ilfd_en or tail_units or trim_trip)
    peak_hi <= #50000 (ilfd_en && tail_units >= trim_trip);

  // CORE, ONE STEP A CLK_REF8 CYCLE
  always @(posedge clk_ref8) begin
    real step;
    real vco_at_preset;
    step = 8.0 / f_ref;
    f_free = ilfd_top / (1.0 + ilfd_step * ilfd_bank) * (1.0 + ilfd_drift);
    vco_at_preset = band_frequency();
    f_vco = vco_at_preset + kvco * (vctrl - 0.6);
    ilfd_locked = vco_en && ilfd_en && magnitude(f_vco / 3.0 - f_free) <= 0.5 * ilfd_range * f_free;

    if (!ilfd_en || dead_dividers)
      f_fb = 0.0;
    else if (!vco_en)
      f_fb = fb_scale * f_free / 8.0;
    else if (ilfd_locked)
      f_fb = fb_scale * f_vco / 24.0;
    else
      f_fb = fb_scale * (f_free + pull * (f_vco / 3.0 - f_free)) / 8.0;

    if (vctrl_preset) begin
      vctrl = vctrl + (0.6 - vctrl) * (1.0 - $exp(-step / PRESET_TAU));
    end else if (cp_en && fb_running()) begin
      if (ilfd_locked)
        vctrl_target = 0.6 + (24.0 * f_ref - vco_at_preset) / kvco;
      else
        vctrl_target = (f_fb < f_ref) ? RAIL_HIGH : RAIL_LOW;
      if (vctrl_target > RAIL_HIGH)
        vctrl_target = RAIL_HIGH;
      if (vctrl_target < RAIL_LOW)
        vctrl_target = RAIL_LOW;
      vctrl = vctrl + (vctrl_target - vctrl) * (1.0 - $exp(-step / LOOP_TAU));
    end

    if (!cp_en)
      pump_on_time = $realtime * 1e-12;
    phase_locked = cp_en && fb_running() && ilfd_locked
                && vctrl_target > RAIL_LOW && vctrl_target < RAIL_HIGH
                && magnitude(vctrl - vctrl_target) < 0.002
                && $realtime * 1e-12 - pump_on_time > PHASE_SETTLE;
    if (phase_locked && freq_error == 0.0)
      f_fb = f_ref;
    else if (phase_locked)
      f_fb = f_ref * (1.0 + freq_error);

    if (forced_bad > 0)
      forced_bad = forced_bad - 1;
  end

  // FEEDBACK CLOCK
  // In lock the feedback follows each reference edge, so it has no drift against
  // clk_ref8, otherwise it runs free from its own frequency.
  logic fb = 1'b0;
  real fb_next = 0.0;
  real edge_jitter;

  initial
    forever begin
      if (fb_running() && phase_locked && freq_error == 0.0) begin
        @(posedge ref_clk);
        edge_jitter = jitter * $dist_uniform(seed, -1000, 1000) / 1000.0;
        #(lock_offset + edge_jitter) fb = 1'b1;
        #(0.5e12 / f_ref) fb = 1'b0;
        fb_next = $realtime;
      end else if (fb_running()) begin
        if (fb_next < $realtime)
          fb_next = $realtime;
        fb_next = fb_next + 0.5e12 / f_fb;
        #(fb_next - $realtime) fb = ~fb;
      end else begin
        fb = 1'b0;
        #100;
        fb_next = $realtime;
      end
    end

  // FEEDBACK PRESCALER
  // Its enable latch is open while the input is low, so the gate never cuts a pulse.
  logic gate_in = 1'b0;
  logic enable_latched = 1'b0;
  logic [2:0] stages = 3'd5;

  always @(count_en)
    gate_in <= #(gate_delay) count_en;

  always @(fb or gate_in)
    if (!fb)
      enable_latched = gate_in;

  always @(posedge (fb & enable_latched))
    stages <= #60 stages + 3'd1;

  assign fbcount = stages;

  // LOCK DETECTOR
  logic flag = 1'b0;

  always @(posedge ref_clk)
    if (!lock_clr && !quiet_lockdet && (!phase_locked || forced_bad > 0))
      flag <= #50 1'b1;

  always @(posedge lock_clr)
    flag <= #30 1'b0;

  assign phase_bad = flag;

endmodule
