// Reset test of isslo_ctrl: counts output bits that are unknown after reset.
`timescale 1ns / 1ps

module reset_test;

  logic        clk_ref = 1'b0;
  logic        clk_div = 1'b0;
  logic        rst_n   = 1'b0;
  logic        psel    = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite  = 1'b0;
  logic [11:0] paddr   = '0;
  logic [31:0] pwdata  = '0;
  logic [31:0] prdata;
  logic        pready;
  logic        pslverr;
  logic [7:0]  band_en;
  logic [4:0]  ratio;
  logic [4:0]  icp_code;
  logic        pump_en;
  logic        preset_en;
  logic [1:0]  preset_sel;
  logic [1:0]  hold_sel;
  logic        pd;
  logic        clk_en;
  logic        lock;
  logic        fail;

  isslo_ctrl dut (.*);

  // CLOCKS
  // The divider clock runs unrelated to the reference, as the ring's free-running output does.
  always #2.0   clk_ref = !clk_ref;
  always #1.37  clk_div = !clk_div;

  // CHECK
  localparam int unsigned OutputBits = 32 + 1 + 1 + 8 + 5 + 5 + 1 + 1 + 2 + 2 + 1 + 1 + 1 + 1;

  logic [OutputBits-1:0] outputs;
  logic [OutputBits-1:0] unknown = '0;

  assign outputs = {prdata, pready, pslverr, band_en, ratio, icp_code, pump_en, preset_en, preset_sel,
                    hold_sel, pd, clk_en, lock, fail};

  task automatic sample();
    for (int i = 0; i < OutputBits; i++) begin
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown[i] = 1'b1;
    end
  endtask

  task automatic read(input logic [11:0] address);
    @(posedge clk_ref);
    psel  <= 1'b1;
    paddr <= address;
    @(posedge clk_ref);
    penable <= 1'b1;
    #1 sample();
    @(posedge clk_ref);
    psel    <= 1'b0;
    penable <= 1'b0;
  endtask

  // SEQUENCE
  // Outputs are checked while reset is held, after it is released, and during a read of every register.
  initial begin
    repeat (8) @(posedge clk_ref);
    sample();
    rst_n = 1'b1;
    repeat (8) @(posedge clk_ref);
    sample();
    for (int address = 0; address < 'h20; address += 4) read(12'(address));
    repeat (4) @(posedge clk_ref);
    sample();
    $display("reset_unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
