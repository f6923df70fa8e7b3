// ---------------------------------------------------------------------------
// reset_tb.sv          four-state reset test of kinphase_logic
// ---------------------------------------------------------------------------
`timescale 1ps / 1ps

module reset_tb;

  import kinphase_pkg::*;

  // -------------------------------------------------------------------------
  // Clocks and stimulus
  // -------------------------------------------------------------------------
  logic                                   dll_clk = 1'b0;
  logic                                   dll_rst_n;
  logic [LANE_COUNT-1:0]                  lane_clk = '0;
  logic [LANE_COUNT-1:0]                  lane_rst_n;
  logic                                   pclk = 1'b0;
  logic                                   presetn;
  logic                                   psel, penable, pwrite;
  logic [ADDR_WIDTH-1:0]                  paddr;
  logic [DATA_WIDTH-1:0]                  pwdata;
  logic                                   low, high, lock_low, lock_high, q2, q6;
  logic [LANE_COUNT-1:0]                  dec02, dec13;

  logic [DATA_WIDTH-1:0]                  prdata;
  logic                                   pready, pslverr;
  logic [BAND_WIDTH-1:0]                  band;
  logic [PUMP_WIDTH-1:0]                  pump;
  logic                                   bias_en, preset, arm, locked, loss, cal_fail;
  logic [LANE_COUNT*LANE_CODES_WIDTH-1:0] code_t, code_f;
  logic [LANE_COUNT*SHIFTER_COUNT-1:0]    fine_t, fine_f;
  logic [LANE_COUNT-1:0]                  every;

  // 3.2 GHz input divided by eight, lanes at unrelated phases, slow bus
  always #1250 dll_clk = ~dll_clk;
  always #1250 lane_clk[0] = ~lane_clk[0];
  initial begin
    #300 forever #1250 lane_clk[1] = ~lane_clk[1];
  end
  initial begin
    #700 forever #1260 lane_clk[2] = ~lane_clk[2];
  end
  initial begin
    #1100 forever #1240 lane_clk[3] = ~lane_clk[3];
  end
  always #5000 pclk = ~pclk;

  kinphase_logic dut (.*);

  // -------------------------------------------------------------------------
  // Unknown output count
  // -------------------------------------------------------------------------
  // A bit counts once if it is x or z at either check.
  localparam int OUTPUT_COUNT = 16;

  string        output_name  [OUTPUT_COUNT];
  int           output_width [OUTPUT_COUNT];
  logic [127:0] unknown_mask [OUTPUT_COUNT];

  task automatic mark(input int index, input string name, input logic [127:0] value, input int width);
    output_name[index]  = name;
    output_width[index] = width;
    for (int i = 0; i < width; i++) begin
      if ($isunknown(value[i])) unknown_mask[index][i] = 1'b1;
    end
  endtask

  task automatic check_outputs();
    mark(0,  "prdata",   128'(prdata),   DATA_WIDTH);
    mark(1,  "pready",   128'(pready),   1);
    mark(2,  "pslverr",  128'(pslverr),  1);
    mark(3,  "band",     128'(band),     BAND_WIDTH);
    mark(4,  "pump",     128'(pump),     PUMP_WIDTH);
    mark(5,  "bias_en",  128'(bias_en),  1);
    mark(6,  "preset",   128'(preset),   1);
    mark(7,  "arm",      128'(arm),      1);
    mark(8,  "locked",   128'(locked),   1);
    mark(9,  "loss",     128'(loss),     1);
    mark(10, "cal_fail", 128'(cal_fail), 1);
    mark(11, "code_t",   128'(code_t),   LANE_COUNT * LANE_CODES_WIDTH);
    mark(12, "code_f",   128'(code_f),   LANE_COUNT * LANE_CODES_WIDTH);
    mark(13, "fine_t",   128'(fine_t),   LANE_COUNT * SHIFTER_COUNT);
    mark(14, "fine_f",   128'(fine_f),   LANE_COUNT * SHIFTER_COUNT);
    mark(15, "every",    128'(every),    LANE_COUNT);
  endtask

  task automatic report();
    int unknown = 0;
    for (int index = 0; index < OUTPUT_COUNT; index++) begin
      for (int i = 0; i < output_width[index]; i++) begin
        if (unknown_mask[index][i]) begin
          unknown++;
          if (output_width[index] == 1) $display("unknown: %s", output_name[index]);
          else                          $display("unknown: %s[%0d]", output_name[index], i);
        end
      end
    end
    $display("unknown_outputs = %0d", unknown);
  endtask

  // -------------------------------------------------------------------------
  // Sequence
  // -------------------------------------------------------------------------
  // Every input is at a known level before reset is asserted. Each reset is
  // released just after its own active edge, as the macro's reset
  // synchronisers would, each domain then runs about twenty cycles, and
  // every register is read once.
  initial begin
    {psel, penable, pwrite} = '0;
    paddr                   = ADDR_ID;
    pwdata                  = '0;
    {low, high, lock_low, lock_high} = '0;
    q2                      = 1'b0;
    q6                      = 1'b1;
    dec02                   = '0;
    dec13                   = '0;
    dll_rst_n               = 1'b0;
    lane_rst_n              = '0;
    presetn                 = 1'b0;

    for (int index = 0; index < OUTPUT_COUNT; index++) unknown_mask[index] = '0;

    #20000;
    check_outputs();

    @(posedge pclk)    #100 presetn   = 1'b1;
    @(posedge dll_clk) #100 dll_rst_n = 1'b1;
    for (int lane = 0; lane < LANE_COUNT; lane++) begin
      @(posedge lane_clk[lane]) #100 lane_rst_n[lane] = 1'b1;
    end

    repeat (20) @(posedge pclk);
    check_outputs();

    // read every register, so that a register without reset shows on prdata
    for (int address = 0; address < int'(ADDR_MARGIN_BASE) + LANE_COUNT * int'(MARGIN_STRIDE); address += 4) begin
      @(negedge pclk);
      psel    = 1'b1;
      penable = 1'b0;
      paddr   = ADDR_WIDTH'(address);
      @(negedge pclk);
      penable = 1'b1;
      #100;
      check_outputs();
      @(negedge pclk);
      psel    = 1'b0;
      penable = 1'b0;
    end
    paddr = ADDR_ID;

    report();
    $finish(0);
  end

endmodule
