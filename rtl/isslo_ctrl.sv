// Control logic of the Isslo clock generator.
module isslo_ctrl (
  input  logic        clk_ref,
  input  logic        rst_n,
  input  logic        clk_div,

  // APB, pclk = clk_ref
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [11:0] paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,

  // LOOP
  output logic [7:0]  band_en,     // thermometer, band k enables band_en[k-1:0]
  output logic [4:0]  ratio,
  output logic [5:0]  icp_code,
  output logic        pump_en,
  output logic        preset_en,
  output logic [1:0]  preset_sel,
  output logic [1:0]  hold_sel,
  output logic        pd,
  output logic        clk_en,
  output logic        lock,
  output logic        fail
);

  // RESETS
  // A lost reference asserts restart at once, and restart releases on the second reference edge after the
  // reference returns. Restart gates pump_en, clk_en and lock and sends the sequencer back to the search,
  // but resets no flop, so band, ratio and taps hold and the reference toggle can clear the flag.
  logic ref_rst_n;
  logic div_rst_n;
  logic ref_lost;
  logic ref_present;
  logic restart_n;

  isslo_reset_sync u_ref_reset (
    .clk       (clk_ref),
    .rst_n     (rst_n),
    .sync_rst_n(ref_rst_n)
  );

  isslo_reset_sync u_div_reset (
    .clk       (clk_div),
    .rst_n     (rst_n),
    .sync_rst_n(div_rst_n)
  );

  assign ref_present = rst_n && !ref_lost;

  isslo_reset_sync u_restart (
    .clk       (clk_ref),
    .rst_n     (ref_present),
    .sync_rst_n(restart_n)
  );

  // REGISTERS
  logic        enable;
  logic [4:0]  ratio_setting;
  logic        ratio_write;
  logic [5:0]  nominal_code;
  logic [4:0]  base;
  logic [4:0]  nominal_ratio;
  logic [15:0] nominal_gain;
  logic [9:0]  span;
  logic [7:0]  slow_fraction;
  logic [3:0]  settle;
  logic [4:0]  hold;
  logic [15:0] timeout;
  logic [3:0]  state_code;
  logic [3:0]  band;
  logic [7:0]  last_count;
  logic        cause_slow;
  logic        cause_zero;
  logic        cause_timeout;
  logic        cause_range;
  logic [7:0]  kept_fast;
  logic [7:0]  kept_slow;
  logic [7:0]  kept_close;
  logic [7:0]  band8_count;

  isslo_regs u_regs (
    .clk                (clk_ref),
    .rst_n              (ref_rst_n),
    .psel               (psel),
    .penable            (penable),
    .pwrite             (pwrite),
    .paddr              (paddr),
    .pwdata             (pwdata),
    .prdata             (prdata),
    .pready             (pready),
    .pslverr            (pslverr),
    .ctrl_enable        (enable),
    .ctrl_ratio         (ratio_setting),
    .ctrl_ratio_write   (ratio_write),
    .status_lock        (lock),
    .status_fail        (fail),
    .status_state       (state_code),
    .status_band        (band),
    .status_icp_code    (icp_code),
    .status_count       (last_count),
    .fail_cause_slow    (cause_slow),
    .fail_cause_zero    (cause_zero),
    .fail_cause_timeout (cause_timeout),
    .fail_cause_range   (cause_range),
    .counts_fast        (kept_fast),
    .counts_slow        (kept_slow),
    .counts_band8       (band8_count),
    .counts_close       (kept_close),
    .trim_code          (nominal_code),
    .trim_ratio         (nominal_ratio),
    .trim_gain          (nominal_gain),
    .taps_span          (span),
    .taps_slow_fraction (slow_fraction),
    .timing_settle      (settle),
    .timing_hold        (hold),
    .timing_timeout     (timeout),
    .pump_base          (base)
  );

  // DIVIDER DOMAIN
  logic [7:0] gray;

  isslo_gray_counter #(.Width(8)) u_gray_counter (
    .clk_div(clk_div),
    .rst_n  (div_rst_n),
    .gray   (gray)
  );

  isslo_ref_monitor u_ref_monitor (
    .clk_ref  (clk_ref),
    .ref_rst_n(ref_rst_n),
    .clk_div  (clk_div),
    .div_rst_n(div_rst_n),
    .ref_lost (ref_lost)
  );

  // WINDOWS
  logic       window_run;
  logic       window_ending;
  logic       window_closed;
  logic [7:0] window_edges;
  logic       window_done;
  logic [7:0] window_count;
  logic       lock_clear;
  logic       window_locked;
  logic       window_lost;

  isslo_window #(.Width(8)) u_window (
    .clk_ref(clk_ref),
    .rst_n  (ref_rst_n),
    .gray   (gray),
    .run    (window_run),
    .count  (window_edges),
    .done   (window_closed),
    .ending (window_ending)
  );

  // Retimed to the rising edge, so the band arithmetic has a whole cycle
  always_ff @(posedge clk_ref or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      window_done  <= 1'b0;
      window_count <= '0;
    end else begin
      window_done  <= window_closed;
      if (window_closed) window_count <= window_edges;
    end
  end

  isslo_lock_detect u_lock_detect (
    .clk_ref(clk_ref),
    .rst_n  (ref_rst_n),
    .clear  (lock_clear),
    .done   (window_done),
    .count  (window_count),
    .locked (window_locked),
    .lost   (window_lost)
  );

  // SEQUENCER
  isslo_sequencer u_sequencer (
    .clk_ref       (clk_ref),
    .rst_n         (ref_rst_n),
    .restart_n     (restart_n),
    .enable        (enable),
    .ratio_setting (ratio_setting),
    .ratio_write   (ratio_write),
    .nominal_code  (nominal_code),
    .base          (base),
    .nominal_ratio (nominal_ratio),
    .nominal_gain  (nominal_gain),
    .span          (span),
    .slow_fraction (slow_fraction),
    .settle        (settle),
    .hold          (hold),
    .timeout       (timeout),
    .window_run    (window_run),
    .window_ending (window_ending),
    .window_done   (window_done),
    .window_count  (window_count),
    .lock_clear    (lock_clear),
    .window_locked (window_locked),
    .window_lost   (window_lost),
    .band          (band),
    .ratio         (ratio),
    .icp_code      (icp_code),
    .pump_en       (pump_en),
    .preset_en     (preset_en),
    .preset_sel    (preset_sel),
    .hold_sel      (hold_sel),
    .clk_en        (clk_en),
    .lock          (lock),
    .fail          (fail),
    .state_code    (state_code),
    .last_count    (last_count),
    .cause_slow    (cause_slow),
    .cause_zero    (cause_zero),
    .cause_timeout (cause_timeout),
    .cause_range   (cause_range),
    .kept_fast     (kept_fast),
    .kept_slow     (kept_slow),
    .kept_close    (kept_close),
    .band8_count   (band8_count)
  );

  // OUTPUTS
  // Disabled, the ring loses every slice and the bias powers down. A lost reference leaves both on, so
  // that clk_div keeps running and can see the reference return.
  assign pd      = !enable;
  assign band_en = enable ? 8'((9'd1 << band) - 9'd1) : 8'd0;

endmodule
