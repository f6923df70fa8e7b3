// ---------------------------------------------------------------------------
// kinphase_xfer.sv     toggle-qualified word transfer between clocks
// ---------------------------------------------------------------------------
module kinphase_xfer #(
  parameter int               WIDTH = 8,
  parameter logic [WIDTH-1:0] RESET = '0
) (
  input  logic             src_clk,
  input  logic             src_rst_n,
  input  logic [WIDTH-1:0] src_data,
  input  logic             dst_clk,
  input  logic             dst_rst_n,
  output logic [WIDTH-1:0] dst_data
);

  logic [WIDTH-1:0] hold;
  logic             request;
  logic             acknowledge;
  logic [1:0]       startup;
  logic             primed;
  logic             idle;
  logic             request_synced;
  logic             seen;

  // -------------------------------------------------------------------------
  // Source side
  // -------------------------------------------------------------------------
  // The holding word changes only after the destination has acknowledged
  // the last toggle, so it is stable whenever the destination samples it.
  // After a source reset nothing is sent until the acknowledge synchroniser
  // has refilled, and then one transfer is forced, because the destination
  // may still hold a word from before the reset.
  assign idle = (acknowledge == request) && (&startup);

  always_ff @(posedge src_clk or negedge src_rst_n) begin
    if (!src_rst_n) begin
      startup <= '0;
    end else if (!(&startup)) begin
      startup <= startup + 2'd1;
    end
  end

  always_ff @(posedge src_clk or negedge src_rst_n) begin
    if (!src_rst_n) begin
      hold    <= RESET;
      request <= 1'b0;
      primed  <= 1'b0;
    end else if (idle && (!primed || hold != src_data)) begin
      hold    <= src_data;
      request <= ~request;
      primed  <= 1'b1;
    end
  end

  kinphase_sync acknowledge_sync (
    .clk   (src_clk),
    .rst_n (src_rst_n),
    .in    (seen),
    .out   (acknowledge)
  );

  // -------------------------------------------------------------------------
  // Destination side
  // -------------------------------------------------------------------------
  kinphase_sync request_sync (
    .clk   (dst_clk),
    .rst_n (dst_rst_n),
    .in    (request),
    .out   (request_synced)
  );

  always_ff @(posedge dst_clk or negedge dst_rst_n) begin
    if (!dst_rst_n) begin
      seen     <= 1'b0;
      dst_data <= RESET;
    end else if (request_synced != seen) begin
      seen     <= request_synced;
      dst_data <= hold;
    end
  end

endmodule
