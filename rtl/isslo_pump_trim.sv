// Pump code that holds Icp x |Kvco| / N at its nominal value.
module isslo_pump_trim (
  input  logic        clk_ref,
  input  logic        rst_n,
  input  logic        start,
  input  logic [4:0]  ratio,
  input  logic [5:0]  target,          // 2N
  input  logic [7:0]  fast,            // band counts at the fast-end, slow-end and closing taps
  input  logic [7:0]  slow,
  input  logic [7:0]  middle,
  input  logic [5:0]  nominal_code,
  input  logic [4:0]  base,            // DAC units on at code 0
  input  logic [4:0]  nominal_ratio,
  input  logic [15:0] nominal_gain,    // MHz/V
  input  logic [9:0]  span,            // mV between the end taps at 0.70 V
  output logic [5:0]  code,
  output logic        busy
);

  // The parabola of isslo_parabola has the slope sqrt(b^2 - 4 a (fast - target)) counts per span at the
  // target, and its root is taken of R = 256 (b^2 - 4 a (fast - target)) for four more bits. One count is
  // 125 MHz and the pump current follows code + base, so
  //   code = 16 (nominal_code + base) ratio nominal_gain span / (nominal_ratio x 125000 x sqrt(R)) - base.
  // A parabola that turns over before the target (R not positive) takes the straight line, sqrt(R) = 16 D.
  // The span stays fixed while the taps follow vdd, so the code holds (code + base) |Kvco| vdd / N rather
  // than (code + base) |Kvco| / N, and the loop gain follows the DAC unit current over vdd.
  localparam logic [21:0] CountToMhzMv = 22'd125000;

  // OPERANDS
  logic               tunes;
  logic [7:0]         difference;
  logic [7:0]         gap;              // fast - target, the target held inside the counted range
  logic signed [10:0] curve;
  logic signed [10:0] lean;

  assign tunes      = fast > slow;
  assign difference = fast - slow;

  always_comb begin
    if ({2'b00, target} <= slow) gap = difference;
    else if ({2'b00, target} >= fast) gap = '0;
    else gap = fast - 8'(target);
  end

  isslo_parabola u_parabola (
    .fast  (fast),
    .slow  (slow),
    .middle(middle),
    .curve (curve),
    .lean  (lean)
  );

  // SEQUENCE
  // Square root one bit a cycle, then restoring division two bits a cycle. Half the divisor is added to the
  // dividend so the code rounds.
  typedef enum logic [2:0] {
    PhaseIdle,
    PhaseRadicand,
    PhaseRoot,
    PhaseLoad,
    PhaseAlign,
    PhaseDivide,
    PhaseDone
  } phase_t;

  phase_t             phase;
  logic signed [22:0] lean_squared;
  logic signed [22:0] bow;              // 4 a (fast - target)
  logic [7:0]         held_difference;
  logic [31:0]        radicand;
  logic [31:0]        root;
  logic [31:0]        root_bit;
  logic [11:0]        code_ratio;
  logic [25:0]        gain_span;
  logic [47:0]        remainder;
  logic [47:0]        divisor;
  logic [7:0]         quotient;
  logic [2:0]         step;
  logic               overflow;
  logic signed [22:0] spread;

  assign spread = lean_squared - bow;

  // ROOT STEP
  logic [31:0] radicand_next;
  logic [31:0] root_next;

  always_comb begin
    if (radicand >= root + root_bit) begin
      radicand_next = radicand - (root + root_bit);
      root_next     = (root >> 1) + root_bit;
    end else begin
      radicand_next = radicand;
      root_next     = root >> 1;
    end
  end

  // DIVIDE STEP
  // Two quotient bits against the divisor shifted to them
  logic [47:0] remainder_half;
  logic [47:0] remainder_next;
  logic        high_bit;
  logic        low_bit;

  always_comb begin
    high_bit       = remainder >= divisor;
    remainder_half = high_bit ? remainder - divisor : remainder;
    low_bit        = remainder_half >= divisor >> 1;
    remainder_next = low_bit ? remainder_half - (divisor >> 1) : remainder_half;
  end

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      code            <= 6'd32;
      phase           <= PhaseIdle;
      lean_squared    <= '0;
      bow             <= '0;
      held_difference <= '0;
      radicand        <= '0;
      root            <= '0;
      root_bit        <= '0;
      code_ratio      <= '0;
      gain_span       <= '0;
      remainder       <= '0;
      divisor         <= '0;
      quotient        <= '0;
      step            <= '0;
      overflow        <= 1'b0;
    end else if (start) begin
      // A start while busy begins again, so the code always follows the last request
      code_ratio      <= (12'(nominal_code) + 12'(base)) * 12'(ratio);
      gain_span       <= nominal_gain * span;
      lean_squared    <= lean * lean;
      bow             <= (23'(curve) <<< 2) * $signed({15'd0, gap});
      held_difference <= difference;
      phase           <= PhaseRadicand;
      if (!tunes) begin
        code  <= nominal_code;
        phase <= PhaseIdle;
      end
    end else begin
      case (phase)
        PhaseIdle: ;

        PhaseRadicand: begin
          radicand <= {1'b0, 23'(spread), 8'd0};
          root     <= '0;
          root_bit <= 32'd1 << 30;
          phase    <= PhaseRoot;
          if (spread <= 0) begin
            root  <= {20'd0, held_difference, 4'd0};
            phase <= PhaseLoad;
          end
        end

        PhaseRoot: begin
          radicand <= radicand_next;
          root     <= root_next;
          root_bit <= root_bit >> 2;
          if (root_bit == 32'd1) phase <= PhaseLoad;
        end

        PhaseLoad: begin
          divisor   <= 48'(nominal_ratio) * 48'(CountToMhzMv) * 48'(root[15:0]);
          remainder <= 48'(code_ratio) * 48'(gain_span) << 4;
          phase     <= PhaseAlign;
        end

        PhaseAlign: begin
          remainder <= remainder + (divisor >> 1);
          divisor   <= divisor << 7;
          overflow  <= remainder + (divisor >> 1) >= divisor << 8;
          quotient  <= '0;
          step      <= 3'd0;
          phase     <= PhaseDivide;
        end

        PhaseDivide: begin
          remainder <= remainder_next;
          divisor   <= divisor >> 2;
          quotient  <= {quotient[5:0], high_bit, low_bit};
          step      <= step + 3'd1;
          if (step == 3'd3) phase <= PhaseDone;
        end

        // A code above 63 takes the top code. Below 0, or at 0 with no base current, it takes the lowest
        // code that passes current.
        PhaseDone: begin
          if (overflow || quotient > 8'(base) + 8'd63) code <= 6'd63;
          else if (quotient > 8'(base)) code <= 6'(quotient - 8'(base));
          else code <= base == 5'd0 ? 6'd1 : 6'd0;
          phase <= PhaseIdle;
        end

        default: phase <= PhaseIdle;
      endcase
    end
  end

  assign busy = phase != PhaseIdle || start;

endmodule
