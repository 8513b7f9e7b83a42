// Pump code that holds Icp x |Kvco| / N at its nominal value.
module isslo_pump_trim (
  input  logic        clk_ref,
  input  logic        rst_n,
  input  logic        start,
  input  logic [4:0]  ratio,
  input  logic [5:0]  target,          // 2N
  input  logic [7:0]  fast,            // band counts at the two end taps
  input  logic [7:0]  slow,
  input  logic        curve,           // 1: square law between the taps, 0: straight line
  input  logic [5:0]  nominal_code,
  input  logic [4:0]  base,            // DAC units on at code 0
  input  logic [4:0]  nominal_ratio,
  input  logic [15:0] nominal_gain,    // MHz/V
  input  logic [9:0]  span,            // mV between the end taps
  output logic [5:0]  code,
  output logic        busy
);

  // With x the position from the fast-end tap, the square law f = slow + (fast - slow)(1 - x)^2 gives a
  // gain at the target of 2 sqrt((fast - slow)(target - slow)) counts per span, the straight line
  // (fast - slow). Eight times that gain is
  //   slope = sqrt(256 (fast - slow)(target - slow))   or   8 (fast - slow),
  // and one count is 125 MHz. The pump current follows code + base, so
  //   code = 8 (nominal_code + base) ratio nominal_gain span / (nominal_ratio x 125000 x slope) - base.
  localparam int unsigned CountToMhzMv = 125000;

  // OPERANDS
  logic [7:0] difference;
  logic [7:0] above;
  logic       tunes;

  assign tunes      = fast > slow;
  assign difference = fast - slow;

  always_comb begin
    if ({2'b00, target} <= slow) above = '0;
    else if ({2'b00, target} >= fast) above = difference;
    else above = 8'(target) - slow;
  end

  // SEQUENCE
  // Square root, then restoring division, two bits a cycle each. Half the divisor is added to the dividend
  // so the code rounds.
  typedef enum logic [2:0] {
    PhaseIdle,
    PhaseRoot,
    PhaseSet,
    PhaseLoad,
    PhaseAlign,
    PhaseDivide,
    PhaseDone
  } phase_t;

  phase_t      phase;
  logic [23:0] radicand;
  logic [23:0] root;
  logic [23:0] root_bit;
  logic [11:0] code_ratio;
  logic [25:0] gain_span;
  logic [43:0] remainder;
  logic [43:0] divisor;
  logic [11:0] slope;
  logic [7:0]  quotient;
  logic [2:0]  step;
  logic        overflow;

  // ROOT STEP
  // Two iterations of the bitwise square root
  logic [23:0] radicand_half;
  logic [23:0] root_half;
  logic [23:0] radicand_next;
  logic [23:0] root_next;

  always_comb begin
    if (radicand >= root + root_bit) begin
      radicand_half = radicand - (root + root_bit);
      root_half     = (root >> 1) + root_bit;
    end else begin
      radicand_half = radicand;
      root_half     = root >> 1;
    end
    if (radicand_half >= root_half + (root_bit >> 2)) begin
      radicand_next = radicand_half - (root_half + (root_bit >> 2));
      root_next     = (root_half >> 1) + (root_bit >> 2);
    end else begin
      radicand_next = radicand_half;
      root_next     = root_half >> 1;
    end
  end

  // DIVIDE STEP
  // Two quotient bits against the divisor shifted to them
  logic [43:0] remainder_half;
  logic [43:0] remainder_next;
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
      code       <= 6'd32;
      phase      <= PhaseIdle;
      radicand   <= '0;
      root       <= '0;
      root_bit   <= '0;
      code_ratio <= '0;
      gain_span  <= '0;
      remainder  <= '0;
      divisor    <= '0;
      slope      <= '0;
      quotient   <= '0;
      step       <= '0;
      overflow   <= 1'b0;
    end else if (start) begin
      // A start while busy begins again, so the code always follows the last request
      code_ratio <= (12'(nominal_code) + 12'(base)) * 12'(ratio);
      gain_span  <= nominal_gain * span;
      radicand   <= 24'(difference) * 24'(above) << 8;
      root       <= '0;
      root_bit   <= 24'd1 << 22;
      phase      <= PhaseRoot;
    end else begin
      case (phase)
        PhaseIdle: ;

        PhaseRoot: begin
          radicand <= radicand_next;
          root     <= root_next;
          root_bit <= root_bit >> 4;
          if (root_bit == 24'd4) phase <= PhaseSet;
        end

        PhaseSet: begin
          slope <= curve ? root[11:0] : {1'b0, difference, 3'd0};
          phase <= PhaseLoad;
          if (!tunes) begin
            code  <= nominal_code;
            phase <= PhaseIdle;
          end
        end

        PhaseLoad: begin
          divisor   <= 44'(nominal_ratio) * 44'(slope) * 44'(CountToMhzMv);
          remainder <= 44'(code_ratio) * 44'(gain_span) << 3;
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

        // A code above 63, a flat band included, takes the top code. Below 0, or at 0 with no base
        // current, it takes the lowest code that passes current.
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
