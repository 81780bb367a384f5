`timescale 1ns / 1ps

// Reset test: every output must be known at every clock from the first reset assertion on.
module correlator_reset_tb;

  localparam real CLOCK_NS = 125.0;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       dout = 1'bx;
  logic       rate = 1'b1;
  logic [7:0] addr = 8'h3C;
  logic       wake;
  logic       bit_value;
  logic       bit_stb;
  logic       rate_hold;
  logic       leak_n;

  logic       armed = 1'b0;
  int         unknowns = 0;
  int         checks = 0;

  always #(CLOCK_NS / 2.0) clk = ~clk;

  correlator dut (
      .CLK      (clk),
      .RST_N    (rst_n),
      .DOUT     (dout),
      .RATE     (rate),
      .ADDR     (addr),
      .WAKE     (wake),
      .BIT      (bit_value),
      .BIT_STB  (bit_stb),
      .RATE_HOLD(rate_hold),
      .LEAK_N   (leak_n)
  );

  task automatic sample_outputs(input string where);
    checks++;
    if (^{wake, bit_value, bit_stb, rate_hold, leak_n} === 1'bx) begin
      if (unknowns < 10)
        $display("unknown output at %0.1f ns (%s): WAKE=%b BIT=%b BIT_STB=%b RATE_HOLD=%b LEAK_N=%b", $realtime,
                 where, wake, bit_value, bit_stb, rate_hold, leak_n);
      unknowns++;
    end
  endtask

  always @(posedge clk) if (armed) #1 sample_outputs("clock");

  // frame for addr, one bit per bit_ns, with the slicer's delays
  task automatic send_frame(input real bit_ns);
    logic [11:0] frame;
    logic        previous;
    frame = {4'b1110, addr};
    previous = 1'b0;
    for (int i = 11; i >= 0; i--) begin
      if (frame[i] && !previous) dout <= #120 1'b1;
      if (!frame[i] && previous) dout <= #350 1'b0;
      previous = frame[i];
      #(bit_ns);
    end
    dout <= #350 1'b0;
    #(bit_ns);
  endtask

  task automatic cycle(input logic rate_value);
    real bit_ns;
    rate = rate_value;
    bit_ns = rate_value ? 1000.0 : 8000.0;

    // asserted between clock edges, with DOUT unknown
    #(41.7);
    dout = 1'bx;
    rst_n = 1'b0;
    armed = 1'b1;
    #1 sample_outputs("assertion");
    repeat (6) @(posedge clk);

    // DOUT toggling during reset
    dout = 1'b1;
    repeat (3) @(posedge clk);
    dout = 1'b0;
    repeat (3) @(posedge clk);

    // synchronous release, then idle and a frame
    #(29.3) rst_n = 1'b1;
    #(10.0 * bit_ns);
    send_frame(bit_ns);
    #(4.0 * bit_ns);
    if (wake !== 1'b1) $display("note: WAKE did not rise on the frame at rate %0d", rate_value);

    // asserted again in the middle of a frame, with WAKE set
    fork
      send_frame(bit_ns);
      begin
        #(5.3 * bit_ns);
        rst_n = 1'b0;
        #1 sample_outputs("assertion in a frame");
      end
    join
    repeat (8) @(posedge clk);
  endtask

  initial begin
    // power-up: nothing known until the first assertion
    repeat (4) @(posedge clk);

    cycle(1'b1);
    cycle(1'b0);

    $display("unknown_outputs = %0d", unknowns);
    $finish;
  end

endmodule
