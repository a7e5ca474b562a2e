// Reference watchdog

module ref_watchdog #(
  parameter int LIMIT = 16
) (
  input  logic clk,
  input  logic rst_n,
  input  logic heartbeat,
  input  logic ack,
  output logic ref_missing
);

  // Count five cycles fewer than LIMIT. The synchroniser, the edge register and the flag take
  // four fb_ck cycles after the last heartbeat toggle, and a first stage that resolves late one
  // more, so the flag rises within LIMIT cycles of the reference stopping.
  localparam int LATENCY = 5;
  localparam int IDLE_WIDTH = $clog2(LIMIT + 1);
  localparam logic [IDLE_WIDTH-1:0] IDLE_LIMIT = IDLE_WIDTH'(LIMIT - LATENCY);

  logic heartbeat_sync;
  logic heartbeat_last;
  logic ack_sync;
  logic [IDLE_WIDTH-1:0] idle_cycles;

  sync2 u_heartbeat (
    .clk(clk),
    .rst_n(rst_n),
    .d(heartbeat),
    .q(heartbeat_sync)
  );

  sync2 u_ack (
    .clk(clk),
    .rst_n(rst_n),
    .d(ack),
    .q(ack_sync)
  );

  // Count feedback cycles since the last heartbeat edge
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      heartbeat_last <= 1'b0;
      idle_cycles    <= '0;
    end else begin
      heartbeat_last <= heartbeat_sync;
      if (heartbeat_sync != heartbeat_last) begin
        idle_cycles <= '0;
      end else if (idle_cycles != IDLE_LIMIT) begin
        idle_cycles <= idle_cycles + 1'b1;
      end
    end
  end

  // Hold the flag until the logic clock domain has seen it
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ref_missing <= 1'b0;
    end else if (ack_sync) begin
      ref_missing <= 1'b0;
    end else if (idle_cycles == IDLE_LIMIT) begin
      ref_missing <= 1'b1;
    end
  end

endmodule
