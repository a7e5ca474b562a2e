// Feedback count sampler

module count_sampler #(
  parameter int WIDTH = 16
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [WIDTH-1:0] gray_async,
  input  logic             mark,
  input  logic             take,
  output logic [WIDTH-1:0] count,
  output logic             ready
);

  logic [WIDTH-1:0] gray_sync;
  logic [WIDTH-1:0] position;
  logic [WIDTH-1:0] last_position;

  sync2 #(.WIDTH(WIDTH)) u_sync (
    .clk(clk),
    .rst_n(rst_n),
    .d(gray_async),
    .q(gray_sync)
  );

  gray_to_bin #(.WIDTH(WIDTH)) u_bin (
    .gray(gray_sync),
    .bin(position)
  );

  // Count from the previous sample, so that back-to-back windows lose no edge
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      last_position <= '0;
      count         <= '0;
      ready         <= 1'b0;
    end else begin
      ready <= take;
      if (mark || take) begin
        last_position <= position;
      end
      if (take) begin
        count <= position - last_position;
      end
    end
  end

endmodule
