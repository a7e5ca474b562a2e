// Control logic reset test

`timescale 1ns / 1ps

module reset_tb;

  localparam real LOGIC_HALF_NS = 6.4;
  localparam real FB_HALF_NS    = 3.17;
  localparam int  OUTPUT_BITS   = 27;
  localparam int  RESET_CYCLES  = 20;
  localparam int  RUN_CYCLES    = 600;

  logic       logic_ck = 1'b0;
  logic       rst_n    = 1'b1;
  logic       fb_ck    = 1'b0;
  logic       psel     = 1'b0;
  logic       penable  = 1'b0;
  logic       pwrite   = 1'b0;
  logic [5:0] paddr    = 6'h00;
  logic [7:0] pwdata   = 8'h00;

  logic [7:0] prdata;
  logic       pready;
  logic [3:0] band;
  logic [3:0] dbl_band;
  logic [3:0] cp_trim;
  logic [1:0] frc;
  logic       pfd_en;
  logic       bias_en;
  logic       lock;
  logic       irq;

  pll_ctrl dut (
    .logic_ck(logic_ck),
    .rst_n(rst_n),
    .fb_ck(fb_ck),
    .psel(psel),
    .penable(penable),
    .pwrite(pwrite),
    .paddr(paddr),
    .pwdata(pwdata),
    .prdata(prdata),
    .pready(pready),
    .band(band),
    .dbl_band(dbl_band),
    .cp_trim(cp_trim),
    .frc(frc),
    .pfd_en(pfd_en),
    .bias_en(bias_en),
    .lock(lock),
    .irq(irq)
  );

  logic [OUTPUT_BITS-1:0] outputs;
  logic [OUTPUT_BITS-1:0] ever_unknown = '0;
  logic                   checking = 1'b0;
  logic                   clocks_on = 1'b0;
  int                     samples = 0;

  assign outputs = {prdata, pready, band, dbl_band, cp_trim, frc, pfd_en, bias_en, lock, irq};

  // Clocks, started only once reset is asserted
  always begin
    #(LOGIC_HALF_NS);
    if (clocks_on) logic_ck = !logic_ck;
  end

  always begin
    #(FB_HALF_NS);
    if (clocks_on) fb_ck = !fb_ck;
  end

  // Record every unknown output bit
  task automatic sample_outputs();
    for (int i = 0; i < OUTPUT_BITS; i++) begin
      if ($isunknown(outputs[i])) ever_unknown[i] = 1'b1;
    end
    samples++;
  endtask

  // Sample 1 ps after a change, so that zero-delay ordering within one time step does not count
  always @(outputs) if (checking) #0.001 sample_outputs();
  always @(negedge logic_ck) if (checking) sample_outputs();
  always @(negedge fb_ck) if (checking) sample_outputs();

  function automatic string bit_name(input int i);
    string names[OUTPUT_BITS];
    for (int k = 0; k < 8; k++) names[19 + k] = $sformatf("prdata[%0d]", k);
    names[18] = "pready";
    for (int k = 0; k < 4; k++) names[14 + k] = $sformatf("band[%0d]", k);
    for (int k = 0; k < 4; k++) names[10 + k] = $sformatf("dbl_band[%0d]", k);
    for (int k = 0; k < 4; k++) names[6 + k] = $sformatf("cp_trim[%0d]", k);
    names[5] = "frc[1]";
    names[4] = "frc[0]";
    names[3] = "pfd_en";
    names[2] = "bias_en";
    names[1] = "lock";
    names[0] = "irq";
    return names[i];
  endfunction

  // Read one register over APB
  task automatic apb_read(input logic [5:0] address);
    @(posedge logic_ck);
    psel    <= 1'b1;
    pwrite  <= 1'b0;
    paddr   <= address;
    penable <= 1'b0;
    @(posedge logic_ck);
    penable <= 1'b1;
    @(negedge logic_ck);
    sample_outputs();
    @(posedge logic_ck);
    psel    <= 1'b0;
    penable <= 1'b0;
  endtask

  int unknown_count;

  initial begin
    // Assert reset with the clocks stopped
    #1;
    rst_n = 1'b0;
    checking = 1'b1;
    #1;
    sample_outputs();
    $display("reset asserted, %0d output bits unknown before any clock edge", $countones(ever_unknown));

    // Run both clocks in reset, then release
    clocks_on = 1'b1;
    repeat (RESET_CYCLES) @(posedge logic_ck);
    #(LOGIC_HALF_NS / 2.0);
    rst_n = 1'b1;
    $display("reset released after %0d logic cycles", RESET_CYCLES);

    // Read every address, then let the sequencer run
    for (int address = 0; address < 16; address++) begin
      apb_read(6'(address));
    end
    $display("read addresses 0x00 to 0x0F");
    repeat (RUN_CYCLES) @(posedge logic_ck);
    $display("ran %0d logic cycles, %0d samples", RUN_CYCLES, samples);

    for (int i = 0; i < OUTPUT_BITS; i++) begin
      if (ever_unknown[i]) $display("unknown: %s", bit_name(i));
    end
    unknown_count = $countones(ever_unknown);
    $display("unknown_outputs = %0d", unknown_count);
    $finish(0);
  end

endmodule
