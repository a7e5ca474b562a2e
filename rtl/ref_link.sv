// Reference watchdog link

module ref_link (
  input  logic clk,
  input  logic rst_n,
  input  logic ref_missing,
  output logic heartbeat,
  output logic ack,
  output logic ref_event
);

  logic ack_last;

  sync2 u_missing (
    .clk(clk),
    .rst_n(rst_n),
    .d(ref_missing),
    .q(ack)
  );

  // Toggle a heartbeat for the feedback domain, which must never sample logic_ck itself
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      heartbeat <= 1'b0;
      ack_last  <= 1'b0;
    end else begin
      heartbeat <= !heartbeat;
      ack_last  <= ack;
    end
  end

  assign ref_event = ack && !ack_last;

endmodule
