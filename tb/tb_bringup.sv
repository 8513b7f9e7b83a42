// Bring-up bench: the C driver runs isslo_ctrl closed around the real-number models.
`timescale 1ps/1fs
module tb_bringup;

  localparam real ReferencePeriod = 4000.0;     // ps
  localparam real Microsecond = 1.0e6;          // ps

  // Requests from the bring-up program, as numbered in tb/bringup_dpi.c
  localparam int RequestRead = 1;
  localparam int RequestWrite = 2;
  localparam int RequestReferenceGap = 3;
  localparam int RequestRingKhz = 4;
  localparam int RequestDone = 5;

  import "DPI-C" function int bringup_start();
  import "DPI-C" function int bringup_request(output int first, output int second);
  import "DPI-C" function void bringup_answer(input int value);

  // CLOCK AND RESET
  logic clk_ref;
  logic rst_n;
  logic reference_stopped;
  real  vdd;

  initial clk_ref = 1'b0;

  always begin
    #(ReferencePeriod / 2.0);
    clk_ref = reference_stopped ? 1'b0 : ~clk_ref;
  end

  // CONTROL LOGIC
  // The pump code is as wide as the model's code table, so the bench follows the DAC's width.
  localparam int CodeWidth = $clog2(rnm_parameters::Codes);

  logic                 psel;
  logic                 penable;
  logic                 pwrite;
  logic [11:0]          paddr;
  logic [31:0]          pwdata;
  logic [31:0]          prdata;
  logic                 pready;
  logic                 pslverr;
  logic [7:0]           band_en;
  logic [4:0]           ratio;
  logic [CodeWidth-1:0] icp_code;
  logic                 pump_en;
  logic                 preset_en;
  logic [1:0]           preset_sel;
  logic [1:0]           hold_sel;
  logic                 pd;
  logic                 clk_en;
  logic                 lock;
  logic                 fail;
  logic                 clk_div;

  isslo_ctrl dut (
    .clk_ref, .rst_n, .clk_div,
    .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
    .band_en, .ratio, .icp_code, .pump_en, .preset_en, .preset_sel, .hold_sel, .pd, .clk_en, .lock, .fail
  );

  // MODELS
  logic ring;
  logic up;
  logic dn;
  logic correction_strobe;
  logic discharge;
  real  vctrl;
  real  hold_voltage;
  real  frequency;
  real  current;
  real  correction;
  real  phase_error;

  rnm_oscillator oscillator (.band_en, .vctrl, .vdd, .frequency_scale(1.0), .ring, .frequency);
  rnm_divider divider (.ring, .ratio, .clk_div);
  rnm_detector_pump detector (.clk_ref, .clk_div, .icp_code, .pump_en, .pd, .vdd, .up, .dn, .current, .correction,
                              .correction_strobe, .phase_error);
  rnm_filter filter (.current, .correction, .correction_strobe, .preset_en, .preset_sel, .hold_sel, .vdd,
                     .sample(ring), .discharge, .vctrl, .hold_voltage);

  // OBSERVATIONS
  int      ring_edges;
  realtime last_ring_edge;
  int      lock_falls;

  initial begin
    ring_edges = 0;
    last_ring_edge = 0.0;
    lock_falls = 0;
  end

  always @(posedge ring) begin
    ring_edges++;
    last_ring_edge = $realtime;
  end

  always @(negedge lock) lock_falls++;

  // WATCHDOG
  // Simulated time bounds the run, which takes about 65 us on the tt table.
  always begin
    #(2000.0 * Microsecond);
    $fatal(1, "error the bench ran past 2 ms of simulated time");
  end

  // BUS
  task automatic apb_write(logic [11:0] address, logic [31:0] data);
    @(posedge clk_ref);
    #1;
    psel = 1'b1;
    penable = 1'b0;
    pwrite = 1'b1;
    paddr = address;
    pwdata = data;
    @(posedge clk_ref);
    #1;
    penable = 1'b1;
    do @(posedge clk_ref); while (!pready);
    if (pslverr) $fatal(1, "error write to 0x%03h answered with pslverr", address);
    #1;
    psel = 1'b0;
    penable = 1'b0;
    pwrite = 1'b0;
  endtask

  task automatic apb_read(logic [11:0] address, output logic [31:0] data);
    @(posedge clk_ref);
    #1;
    psel = 1'b1;
    penable = 1'b0;
    pwrite = 1'b0;
    paddr = address;
    @(posedge clk_ref);
    #1;
    penable = 1'b1;
    do @(posedge clk_ref); while (!pready);
    if (pslverr) $fatal(1, "error read of 0x%03h answered with pslverr", address);
    data = prdata;
    #1;
    psel = 1'b0;
    penable = 1'b0;
  endtask

  // BENCH ACTIONS
  task automatic reference_gap(int cycles, output bit lock_fell);
    int falls;
    @(negedge clk_ref);
    falls = lock_falls;
    reference_stopped = 1'b1;
    #(cycles * ReferencePeriod);
    reference_stopped = 1'b0;
    lock_fell = lock_falls > falls;
  endtask

  // Counted between the first and last ring edges of the window, so the figure does not hang on where the
  // window cuts a ring period.
  task automatic ring_khz(int settle_cycles, int measure_cycles, output int khz);
    int      edges;
    realtime first_edge;
    repeat (settle_cycles) @(posedge clk_ref);
    edges = ring_edges;
    first_edge = last_ring_edge;
    repeat (measure_cycles) @(posedge clk_ref);
    if (last_ring_edge > first_edge)
      khz = int'((ring_edges - edges) / ((last_ring_edge - first_edge) * 1.0e-12) * 1.0e-3);
    else
      khz = 0;
  endtask

  // MAIN
  initial begin
    string       parameter_file;
    string       error;
    int          kind;
    int          first;
    int          second;
    logic [31:0] data;
    bit          lock_fell;
    int          khz;

    $c("Verilated::threadContextp()->quiet(true);");
    rst_n = 1'b0;
    reference_stopped = 1'b0;
    psel = 1'b0;
    penable = 1'b0;
    pwrite = 1'b0;
    paddr = '0;
    pwdata = '0;
    vdd = 0.0;

    if (!$value$plusargs("params=%s", parameter_file)) $fatal(1, "error no +params=FILE given");
    error = rnm_parameters::load(parameter_file);
    if (error != "") $fatal(1, "error %s", error);
    $display("parameters of corner %s from %s", rnm_parameters::corner, parameter_file);
    vdd = rnm_parameters::vdd_nominal;

    // RESET
    discharge = 1'b1;
    repeat (4) @(posedge clk_ref);
    discharge = 1'b0;
    rst_n = 1'b1;
    repeat (4) @(posedge clk_ref);

    if (bringup_start() != 0) $fatal(1, "error the bring-up program did not start");

    // REQUESTS
    forever begin
      kind = bringup_request(first, second);
      if (kind == RequestDone) break;
      case (kind)
        RequestRead: begin
          apb_read(first[11:0], data);
          bringup_answer(int'(data));
        end
        RequestWrite: begin
          apb_write(first[11:0], second);
          bringup_answer(0);
        end
        RequestReferenceGap: begin
          reference_gap(first, lock_fell);
          bringup_answer(int'(lock_fell));
        end
        RequestRingKhz: begin
          ring_khz(first, second, khz);
          bringup_answer(khz);
        end
        default: $fatal(1, "error unknown request %0d from the bring-up program", kind);
      endcase
    end
    if (first != 0) $fatal(1, "error the bring-up program ended with code %0d", first);
    $display("simulated %0.1f us", $realtime / Microsecond);

    // Ending through the context rather than $finish keeps the simulator's closing lines out.
    $c("Verilated::threadContextp()->gotFinish(true);");
  end

endmodule
