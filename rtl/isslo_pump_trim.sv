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
  input  logic [7:0]  close,           // closing tap position from the fast end, 1/256 of the span
  input  logic [5:0]  nominal_code,
  input  logic [4:0]  base,            // DAC units on at code 0
  input  logic [4:0]  nominal_ratio,
  input  logic [15:0] nominal_gain,    // MHz/V
  input  logic [9:0]  span,            // mV between the end taps
  output logic [5:0]  code,
  output logic        busy
);

  // With x the position from the fast-end tap and c = close / 256 that of the closing tap, the parabola
  // through the three counts, f(x) = fast + b x + a x^2, has the slope sqrt(b^2 - 4 a (fast - target)) at
  // the target. With P = 256 - close, D = fast - slow and q = c (1 - c),
  //   A = 256 (fast - middle) - close D = 256 a q
  //   B = close P D + 256 A             = -65536 b q
  //   R = B^2 - 1024 close P A (fast - target)
  // and the slope is sqrt(R) / (close P) counts per span. One count is 125 MHz and the pump current follows
  // code + base, so
  //   code = (nominal_code + base) ratio nominal_gain span close P / (nominal_ratio x 125000 x sqrt(R)) - base.
  // A parabola that turns over before the target (R not positive) takes the straight line, sqrt(R) = D close P.
  localparam int unsigned CountToMhzMv = 125000;

  // OPERANDS
  logic               tunes;
  logic [7:0]         difference;
  logic [7:0]         gap;              // fast - target, the target held inside the counted range
  logic [14:0]        weight;           // close P
  logic signed [18:0] bend;             // A
  logic signed [27:0] tilt;             // B

  assign tunes      = fast > slow;
  assign difference = fast - slow;

  always_comb begin
    if ({2'b00, target} <= slow) gap = difference;
    else if ({2'b00, target} >= fast) gap = '0;
    else gap = fast - 8'(target);
  end

  assign weight = 15'(close) * (15'd256 - 15'(close));
  assign bend   = 19'sd256 * (19'(signed'({1'b0, fast})) - 19'(signed'({1'b0, middle})))
                  - 19'(signed'({1'b0, close})) * 19'(signed'({1'b0, difference}));

  // SEQUENCE
  // Square root one bit a cycle, then restoring division two bits a cycle. Half the divisor is added to the
  // dividend so the code rounds.
  typedef enum logic [2:0] {
    PhaseIdle,
    PhaseRadicand,
    PhaseCheck,
    PhaseRoot,
    PhaseLoad,
    PhaseAlign,
    PhaseDivide,
    PhaseDone
  } phase_t;

  phase_t             phase;
  logic signed [55:0] radicand;
  logic [55:0]        root;
  logic [55:0]        root_bit;
  logic [11:0]        code_ratio;
  logic [25:0]        gain_span;
  logic [63:0]        remainder;
  logic [63:0]        divisor;
  logic [7:0]         quotient;
  logic [2:0]         step;
  logic               overflow;
  logic [14:0]        held_weight;
  logic [7:0]         held_gap;
  logic [7:0]         held_difference;
  logic signed [18:0] held_bend;

  assign tilt = 28'(weight) * 28'(difference) + 28'sd256 * 28'(bend);

  // ROOT STEP
  logic [55:0] radicand_next;
  logic [55:0] root_next;

  always_comb begin
    if (56'(radicand) >= root + root_bit) begin
      radicand_next = 56'(radicand) - (root + root_bit);
      root_next     = (root >> 1) + root_bit;
    end else begin
      radicand_next = 56'(radicand);
      root_next     = root >> 1;
    end
  end

  // DIVIDE STEP
  // Two quotient bits against the divisor shifted to them
  logic [63:0] remainder_half;
  logic [63:0] remainder_next;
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
      held_weight     <= '0;
      held_gap        <= '0;
      held_difference <= '0;
      held_bend       <= '0;
    end else if (start) begin
      // A start while busy begins again, so the code always follows the last request
      code_ratio      <= (12'(nominal_code) + 12'(base)) * 12'(ratio);
      gain_span       <= nominal_gain * span;
      held_weight     <= weight;
      held_gap        <= gap;
      held_difference <= difference;
      held_bend       <= bend;
      radicand        <= 56'(tilt) * 56'(tilt);
      phase           <= PhaseRadicand;
      if (!tunes) begin
        code  <= nominal_code;
        phase <= PhaseIdle;
      end
    end else begin
      case (phase)
        PhaseIdle: ;

        PhaseRadicand: begin
          radicand <= radicand - 56'sd1024 * 56'(held_weight) * 56'(held_bend) * 56'(held_gap);
          root     <= '0;
          root_bit <= 56'd1 << 54;
          phase    <= PhaseCheck;
        end

        PhaseCheck: begin
          if (radicand <= 0) begin
            root  <= 56'(held_difference) * 56'(held_weight);
            phase <= PhaseLoad;
          end else begin
            phase <= PhaseRoot;
          end
        end

        PhaseRoot: begin
          radicand <= signed'(radicand_next);
          root     <= root_next;
          root_bit <= root_bit >> 2;
          if (root_bit == 56'd1) phase <= PhaseLoad;
        end

        PhaseLoad: begin
          divisor   <= 64'(nominal_ratio) * 64'(CountToMhzMv) * 64'(root);
          remainder <= 64'(code_ratio) * 64'(gain_span) * 64'(held_weight);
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
