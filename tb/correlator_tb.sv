`timescale 1ns / 1ps

// Self-checking correlator testbench: 256 nodes, one for every address, listen to the same DOUT waveform.
module correlator_tb;

  localparam real CLOCK_NS = 125.0;
  localparam int MAX_BITS = 512;
  localparam int MAX_FRAMES = 8;

  // Verdicts of the reference
  localparam int MUST_NOT = 0;
  localparam int MUST = 1;
  localparam int EITHER = 2;

  logic         clk = 1'b0;
  logic         rst_n = 1'b0;
  logic         dout = 1'b0;
  logic         rate = 1'b1;
  logic [255:0] wake;
  logic [255:0] bit_value;
  logic [255:0] bit_stb;
  logic [255:0] rate_hold;
  logic [255:0] leak_n;

  always #(CLOCK_NS / 2.0) clk = ~clk;

  for (genvar node = 0; node < 256; node++) begin : nodes
    correlator dut (
        .CLK      (clk),
        .RST_N    (rst_n),
        .DOUT     (dout),
        .RATE     (rate),
        .ADDR     (8'(node)),
        .WAKE     (wake[node]),
        .BIT      (bit_value[node]),
        .BIT_STB  (bit_stb[node]),
        .RATE_HOLD(rate_hold[node]),
        .LEAK_N   (leak_n[node])
    );
  end

  // Stream of transmitted bits, as received
  logic        stream [MAX_BITS];
  int          length;
  int          frame_count;
  int          frame_start [MAX_FRAMES];
  logic [11:0] frame_bits [MAX_FRAMES];
  logic        frame_counted [MAX_FRAMES];
  logic        frame_clean [MAX_FRAMES];
  int          first_valid_bit;
  int          shift_at;
  real         shift_ns;
  int          either_node;

  real         bit_ns;
  real         rise_low;
  real         rise_high;
  real         fall_low;
  real         fall_high;
  int          failures = 0;
  int          cases = 0;
  int unsigned seed = 32'd7919;

  function automatic int unsigned next_random();
    seed = seed * 32'd1664525 + 32'd1013904223;
    return seed >> 8;
  endfunction

  function automatic logic [11:0] pattern(input int node);
    return {4'b1110, 8'(node)};
  endfunction

  function automatic logic at_most_one(input logic [11:0] value);
    return (value & (value - 12'd1)) == 12'd0;
  endfunction

  // Stream building
  task automatic clear_stream();
    length = 0;
    frame_count = 0;
    first_valid_bit = 0;
    shift_at = -1;
    shift_ns = 0.0;
    either_node = -1;
  endtask

  task automatic add_idle(input int count);
    for (int i = 0; i < count; i++) begin
      stream[length] = 1'b0;
      length++;
    end
  endtask

  // counted: the frame follows a real guard or a frame slot, so a node within one error must wake
  task automatic add_frame(input int address, input logic [11:0] errors, input logic counted);
    logic [11:0] received;
    received = pattern(address) ^ errors;
    frame_start[frame_count] = length;
    frame_bits[frame_count] = received;
    frame_counted[frame_count] = counted;
    frame_clean[frame_count] = errors == 12'd0;
    frame_count++;
    for (int i = 11; i >= 0; i--) begin
      stream[length] = received[i];
      length++;
    end
  endtask

  // Reference
  function automatic logic [11:0] window(input int at);
    logic [11:0] value;
    for (int i = 0; i < 12; i++) value[11-i] = (at + i < length) ? stream[at+i] : 1'b0;
    return value;
  endfunction

  function automatic logic guarded(input int at);
    if (at - 8 < first_valid_bit) return 1'b0;
    for (int i = at - 8; i < at; i++) if (stream[i]) return 1'b0;
    return 1'b1;
  endfunction

  function automatic logic slot_start(input int at);
    for (int f = 0; f < frame_count; f++) if (frame_counted[f] && frame_start[f] == at) return 1'b1;
    return 1'b0;
  endfunction

  // A node must wake on a counted frame within one error. With only clean frames sent, every other node must stay
  // asleep. A frame with errors can also look like another address at a guarded shift, so those nodes may go either way.
  function automatic int verdict(input int node);
    logic clean;
    clean = 1'b1;
    if (node == either_node) return EITHER;
    for (int f = 0; f < frame_count; f++) begin
      if (frame_counted[f] && at_most_one(frame_bits[f] ^ pattern(node))) return MUST;
      if (!frame_clean[f]) clean = 1'b0;
    end
    if (clean) return MUST_NOT;
    for (int at = first_valid_bit; at + 12 <= length + 1; at++)
      if ((guarded(at) || slot_start(at)) && at_most_one(window(at) ^ pattern(node))) return EITHER;
    return MUST_NOT;
  endfunction

  // Stretch sets: clean edges, the slicer's own delays, and a pulse stretched by nearly half a bit
  function automatic real stretch_rise(input int kind);
    return kind == 0 ? 0.0 : 120.0;
  endfunction

  function automatic real stretch_fall(input int kind);
    case (kind)
      0: return 0.0;
      1: return 350.0;
      2: return 0.3 * bit_ns;
      default: return 0.45 * bit_ns;
    endcase
  endfunction

  // Waveform
  // DOUT rises a delay after a one starts and falls a delay after it ends, like the slicer after the amplifier.
  // Kind DRAWN draws both delays afresh for every pulse, within the chain's measured ranges.
  localparam int DRAWN = 4;

  function automatic real draw(input real low, input real high);
    return low + (high - low) * real'(next_random() % 1001) / 1000.0;
  endfunction

  function automatic real rise_delay(input int kind);
    return kind == DRAWN ? draw(rise_low, rise_high) * bit_ns : stretch_rise(kind);
  endfunction

  function automatic real fall_delay(input int kind);
    return kind == DRAWN ? draw(fall_low, fall_high) * bit_ns : stretch_fall(kind);
  endfunction

  // Each DOUT edge waits in a process of its own, because under Verilator an intra-assignment delay in procedural
  // code blocks the caller. In Icarus the update still lands in the NBA region, as dout <= #(delay) would.
  task automatic drive(input real delay_ns, input logic value);
    fork
      #(delay_ns) dout <= value;
    join_none
  endtask

  task automatic play(input real offset_ns, input int kind);
    logic previous;
    real  longest;
    real  delay;
    #(offset_ns);
    previous = 1'b0;
    longest = 0.0;
    for (int i = 0; i < length; i++) begin
      if (i == shift_at) #(shift_ns);
      if (stream[i] && !previous) drive(rise_delay(kind), 1'b1);
      if (!stream[i] && previous) begin
        delay = fall_delay(kind);
        if (delay > longest) longest = delay;
        drive(delay, 1'b0);
      end
      previous = stream[i];
      #(bit_ns);
    end
    #(longest + bit_ns);
  endtask

  task automatic reset_nodes();
    rst_n = 1'b0;
    dout  = 1'b0;
    repeat (3) @(posedge clk);
    #(17.3) rst_n = 1'b1;
    repeat (4) @(posedge clk);
  endtask

  task automatic check(input string name);
    int misses;
    int verdict_value;
    misses = 0;
    for (int node = 0; node < 256; node++) begin
      verdict_value = verdict(node);
      if ((verdict_value == MUST && wake[node] !== 1'b1) || (verdict_value == MUST_NOT && wake[node] !== 1'b0)) begin
        if (misses < 6 && wake[node] === 1'b1)
          $display("FAIL %s (rate %0d): node 0x%02h woke", name, rate, node[7:0]);
        else if (misses < 6) $display("FAIL %s (rate %0d): node 0x%02h did not wake", name, rate, node[7:0]);
        misses++;
      end
    end
    if (misses > 6) $display("FAIL %s (rate %0d): %0d nodes wrong in all", name, rate, misses);
    if (misses > 0) failures++;
    cases++;
  endtask

  // offset from the clock that is never a multiple of the clock period
  function automatic real random_offset();
    return 3.1 + real'(next_random() % 997);
  endfunction

  task automatic run(input string name, input int kind);
    reset_nodes();
    play(random_offset(), kind);
    check(name);
  endtask

  // Cases
  task automatic single_frame(input string name, input int address, input logic [11:0] errors, input int kind);
    clear_stream();
    add_idle(10);
    add_frame(address, errors, 1'b1);
    add_idle(4);
    run(name, kind);
  endtask

  task automatic back_to_back(input string name, input int first, input logic [11:0] first_errors, input int second,
                              input int kind);
    clear_stream();
    add_idle(10);
    add_frame(first, first_errors, 1'b1);
    add_frame(second, 12'd0, 1'b1);
    add_idle(4);
    run(name, kind);
  endtask

  // The first frame loses its leading one, so its slot may be read one bit late and the second frame is read with it.
  // The second address may then be missed, but the address it looks like at that shift must stay asleep.
  task automatic lost_first_bit(input string name, input int first, input int second, input int kind);
    clear_stream();
    add_idle(10);
    add_frame(first, 12'h800, 1'b1);
    add_frame(second, 12'd0, 1'b0);
    add_idle(4);
    either_node = second;
    run(name, kind);
  endtask

  // The second frame follows eight idle bits and a step of a fraction of a bit, so it arrives at a new phase.
  task automatic after_gap(input string name, input int first, input int second, input real step, input int kind);
    clear_stream();
    add_idle(10);
    add_frame(first, 12'd0, 1'b1);
    add_idle(8);
    shift_at = length;
    shift_ns = step * bit_ns;
    add_frame(second, 12'd0, 1'b1);
    add_idle(4);
    run(name, kind);
  endtask

  // Reset is released release_bits into the stream while a frame is under way. A second frame, if any, follows
  // directly, so it has no guard either.
  task automatic reset_mid_frame(input string name, input int address, input int second, input real release_bits,
                                 input int kind);
    real offset_ns;
    clear_stream();
    add_idle(10);
    add_frame(address, 12'd0, 1'b0);
    if (second >= 0) add_frame(second, 12'd0, 1'b0);
    add_idle(4);
    first_valid_bit = int'($ceil(release_bits));
    offset_ns = random_offset();
    rst_n = 1'b0;
    dout  = 1'b0;
    repeat (3) @(posedge clk);
    fork
      play(offset_ns, kind);
      #(offset_ns + release_bits * bit_ns) rst_n = 1'b1;
    join
    check(name);
  endtask

  // two errors: in the preamble, across preamble and address, and in the address
  function automatic logic [11:0] two_errors(input int index);
    case (index)
      0: return 12'hC00;
      1: return 12'h210;
      2: return 12'h081;
      3: return 12'h024;
      4: return 12'h003;
      default: return 12'h900;
    endcase
  endfunction

  task automatic run_rate(input logic rate_value, input int sweep, input int pairs, input int drawn);
    int          address;
    int          other;
    int          kind_first;
    int          kind_step;
    int          error_addresses;
    logic [11:0] errors;
    string       name;

    rate = rate_value;
    bit_ns = rate_value ? 1000.0 : 8000.0;

    // At 125 kb/s a case costs eight times the clocks, so only the slicer delays and the long stretch are run.
    kind_first = rate_value ? 0 : 1;
    kind_step = rate_value ? 1 : 2;
    error_addresses = (rate_value || sweep >= 256) ? 5 : 1;

    // review cases
    for (int kind = kind_first; kind < 4; kind += kind_step) begin
      single_frame($sformatf("frame 0x0a, stretch %0d", kind), 8'h0A, 12'd0, kind);
      single_frame($sformatf("frame 0xaa, stretch %0d", kind), 8'hAA, 12'd0, kind);
      single_frame($sformatf("frame 0x54, stretch %0d", kind), 8'h54, 12'd0, kind);
    end

    // one error at every position, two errors
    for (int a = 0; a < error_addresses; a++) begin
      address = a == 0 ? 8'h3C : a == 1 ? 8'h01 : a == 2 ? 8'h00 : a == 3 ? 8'hA5 : 8'hFF;
      for (int position = 0; position < 12; position++) begin
        errors = 12'h800 >> position;
        single_frame($sformatf("0x%02h, error at bit %0d", 8'(address), position), address, errors, position % 4);
      end
      for (int pair = 0; pair < 6; pair++) begin
        errors = two_errors(pair);
        single_frame($sformatf("0x%02h, errors 0x%03h", 8'(address), errors), address, errors, pair % 4);
      end
    end

    // repeated frame after a copy with two errors
    for (int kind = kind_first; kind < 4; kind += kind_step) begin
      back_to_back($sformatf("0x3c repeated, two address errors first, stretch %0d", kind), 8'h3C, 12'h024,
                   8'h3C, kind);
      back_to_back($sformatf("0x3c repeated, preamble and address errors first, stretch %0d", kind), 8'h3C,
                   12'h401, 8'h3C, kind);
    end

    // a frame for one node directly followed by one for another
    for (int kind = kind_first; kind < 4; kind += kind_step) begin
      back_to_back($sformatf("0x01 then 0xaa, stretch %0d", kind), 8'h01, 12'd0, 8'hAA, kind);
      back_to_back($sformatf("0x00 then 0x5a, stretch %0d", kind), 8'h00, 12'd0, 8'h5A, kind);
      back_to_back($sformatf("0x96 then 0x3c, stretch %0d", kind), 8'h96, 12'd0, 8'h3C, kind);
      back_to_back($sformatf("0x0a then 0xaa, stretch %0d", kind), 8'h0A, 12'd0, 8'hAA, kind);
      lost_first_bit($sformatf("0x16 without its first bit, then 0x2a, stretch %0d", kind), 8'h16, 8'h2A, kind);
      after_gap($sformatf("0xe5, eight idle bits, 0x5a, stretch %0d", kind), 8'hE5, 8'h5A, 0.0, kind);
      after_gap($sformatf("0xe5, eight idle bits, 0x5a shifted, stretch %0d", kind), 8'hE5, 8'h5A, 0.37, kind);
      after_gap($sformatf("0x01, eight idle bits, 0x80 shifted, stretch %0d", kind), 8'h01, 8'h80, 0.71, kind);
    end

    // reset released during traffic
    for (int kind = kind_first; kind < 4; kind += kind_step) begin
      reset_mid_frame($sformatf("reset released in 0xe5 preamble, stretch %0d", kind), 8'hE5, -1, 13.4, kind);
      reset_mid_frame($sformatf("reset released in 0xe5 address, stretch %0d", kind), 8'hE5, -1, 15.8, kind);
      reset_mid_frame($sformatf("reset released in 0x01 preamble, then 0xaa, stretch %0d", kind), 8'h01, 8'hAA,
                      11.4, kind);
    end

    // every address to every node, or a fixed-seed sample of the addresses
    for (int i = 0; i < sweep; i++) begin
      address = sweep >= 256 ? i : int'(next_random() % 256);
      single_frame($sformatf("sweep 0x%02h", 8'(address)), address, 12'd0, i % 4);
    end

    // fixed-seed sample of back-to-back pairs
    for (int i = 0; i < pairs; i++) begin
      address = int'(next_random() % 256);
      other = int'(next_random() % 256);
      back_to_back($sformatf("pair 0x%02h then 0x%02h", 8'(address), 8'(other)), address, 12'd0, other, i % 4);
    end

    // single frames and back-to-back pairs with every pulse's delays drawn afresh
    for (int i = 0; i < drawn; i++) begin
      address = int'(next_random() % 256);
      other = int'(next_random() % 256);
      if (i % 2 == 0) single_frame($sformatf("drawn delays, 0x%02h", 8'(address)), address, 12'd0, DRAWN);
      else back_to_back($sformatf("drawn delays, 0x%02h then 0x%02h", 8'(address), 8'(other)), address, 12'd0, other,
                        DRAWN);
    end
  endtask

  // Threshold outputs
  localparam int RATE_HOLD_CLOCKS = 40;
  localparam int LEAK_BITS = 16;

  // Edges of node 0's RATE_HOLD and LEAK_N, with the time of the last one each way
  int  hold_rises = 0;
  int  hold_falls = 0;
  real hold_rose_at;
  real hold_fell_at;
  int  leak_falls = 0;
  int  leak_rises = 0;
  real leak_fell_at;
  real leak_rose_at;
  int  section_misses;

  always @(posedge rate_hold[0]) begin
    hold_rises++;
    hold_rose_at = $realtime;
  end

  always @(negedge rate_hold[0]) begin
    hold_falls++;
    hold_fell_at = $realtime;
  end

  always @(negedge leak_n[0]) begin
    leak_falls++;
    leak_fell_at = $realtime;
  end

  always @(posedge leak_n[0]) begin
    leak_rises++;
    leak_rose_at = $realtime;
  end

  task automatic miss(input string name, input string what);
    if (section_misses < 6) $display("FAIL %s (rate %0d): %s", name, rate, what);
    section_misses++;
  endtask

  task automatic begin_case();
    section_misses = 0;
  endtask

  task automatic end_case();
    if (section_misses > 0) failures++;
    cases++;
  endtask

  // every node must show node 0's levels
  task automatic check_agree(input string name);
    if (rate_hold !== {256{rate_hold[0]}} || leak_n !== {256{leak_n[0]}} || $isunknown(rate_hold[0]) ||
        $isunknown(leak_n[0]))
      miss(name, $sformatf("RATE_HOLD or LEAK_N unknown or not the same on every node at %0.1f ns", $realtime));
  endtask

  // Reset, checking both outputs while it is asserted and after it. At RATE = 0 the hold stays on after the
  // release for RATE_HOLD_CLOCKS, plus up to two clocks for each of the reset and RATE synchronisers.
  task automatic reset_threshold_outputs(input string name);
    int  falls;
    real released_at;
    rst_n = 1'b0;
    dout  = 1'b0;
    #1;
    if (leak_n[0] !== 1'b0) miss(name, "LEAK_N is not low during reset");
    if (rate_hold[0] !== !rate) miss(name, $sformatf("RATE_HOLD is %b during reset", rate_hold[0]));
    check_agree(name);
    repeat (3) @(posedge clk);
    falls = hold_falls;
    #(17.3) rst_n = 1'b1;
    released_at = $realtime;
    repeat (RATE_HOLD_CLOCKS + 8) @(posedge clk);
    #1;
    check_agree(name);
    if (rate_hold[0] !== 1'b0) miss(name, "RATE_HOLD still high after reset");
    if (!rate && (hold_falls != falls + 1 || hold_fell_at - released_at <= RATE_HOLD_CLOCKS * CLOCK_NS ||
                  hold_fell_at - released_at > (RATE_HOLD_CLOCKS + 4) * CLOCK_NS))
      miss(name, $sformatf("RATE_HOLD fell %0d times, last %0.1f ns after the release", hold_falls - falls,
                           hold_fell_at - released_at));
    if (rate && hold_falls != falls) miss(name, "RATE_HOLD fell after reset at RATE = 1");
    if (leak_n[0] !== 1'b1) miss(name, "LEAK_N still low after reset with DOUT low");
  endtask

  // RATE is changed 37.1 ns after a clock edge. If back_clocks is positive, it is changed back that many clock
  // periods later, while the hold still runs. The hold must rise in the time step of the first change, stay up
  // without a break, and fall RATE_HOLD_CLOCKS after the last change, within the synchroniser's two clocks.
  task automatic rate_change(input string case_name, input real back_clocks);
    string name;
    int    rises;
    int    falls;
    real   changed_at;
    real   delay;
    name = $sformatf("%s, RATE %0d to %0d", case_name, rate, !rate);
    begin_case();
    @(posedge clk);
    #(37.1);
    if (rate_hold !== '0) miss(name, "RATE_HOLD is not low before the change");
    rises = hold_rises;
    falls = hold_falls;
    rate = !rate;
    changed_at = $realtime;
    #1;
    check_agree(name);
    if (hold_rises != rises + 1 || hold_rose_at != changed_at)
      miss(name, $sformatf("RATE_HOLD did not rise with RATE (%0d rises)", hold_rises - rises));

    if (back_clocks > 0.0) begin
      #(back_clocks * CLOCK_NS - 1.0);
      rate = !rate;
      changed_at = $realtime;
      #1;
      check_agree(name);
      if (rate_hold[0] !== 1'b1) miss(name, "RATE_HOLD low at the change back");
    end

    while ($realtime - changed_at < (RATE_HOLD_CLOCKS + 8) * CLOCK_NS) @(posedge clk);
    #1;
    check_agree(name);
    delay = hold_fell_at - changed_at;
    if (hold_rises != rises + 1 || hold_falls != falls + 1)
      miss(name, $sformatf("RATE_HOLD rose %0d and fell %0d times", hold_rises - rises, hold_falls - falls));
    else if (delay < RATE_HOLD_CLOCKS * CLOCK_NS || delay > (RATE_HOLD_CLOCKS + 2) * CLOCK_NS)
      miss(name, $sformatf("RATE_HOLD fell %0.1f clocks after the last change", delay / CLOCK_NS));
    end_case();
  endtask

  // DOUT high for high_bits from 41.3 ns after a clock edge, then low for five bits. LEAK_N must fall only after
  // more than LEAK_BITS of DOUT high, within the synchroniser and one sample period, and rise within as much
  // after DOUT falls.
  task automatic leak_pulse(input string name, input real high_bits);
    int  rises;
    int  falls;
    real rose_at;
    real fell_at;
    real latency;
    logic leaks;
    begin_case();
    leaks = high_bits > real'(LEAK_BITS);
    latency = 2.0 * CLOCK_NS + bit_ns / 8.0;
    @(posedge clk);
    #(41.3);
    if (leak_n !== '1) miss(name, "LEAK_N is not high before the pulse");
    rises = leak_rises;
    falls = leak_falls;
    dout = 1'b1;
    rose_at = $realtime;
    #(high_bits * bit_ns);
    dout = 1'b0;
    fell_at = $realtime;
    check_agree(name);
    #(5.0 * bit_ns);
    check_agree(name);
    if (!leaks && leak_falls != falls) miss(name, "LEAK_N fell");
    if (leaks && (leak_falls != falls + 1 || leak_rises != rises + 1))
      miss(name, $sformatf("LEAK_N fell %0d and rose %0d times", leak_falls - falls, leak_rises - rises));
    else if (leaks && (leak_fell_at - rose_at <= LEAK_BITS * bit_ns ||
                       leak_fell_at - rose_at > LEAK_BITS * bit_ns + latency))
      miss(name, $sformatf("LEAK_N fell %0.3f bits after DOUT rose", (leak_fell_at - rose_at) / bit_ns));
    else if (leaks && (leak_rose_at <= fell_at || leak_rose_at - fell_at > latency))
      miss(name, $sformatf("LEAK_N rose %0.1f ns after DOUT fell", leak_rose_at - fell_at));
    end_case();
  endtask

  // Two 0xFF frames back to back hold DOUT high for eleven bits and the slicer's delay. The frames must not turn
  // the leak on, and node 0xff must still wake.
  task automatic leak_frames(input string name, input int kind);
    int falls;
    begin_case();
    clear_stream();
    add_idle(10);
    add_frame(8'hFF, 12'd0, 1'b1);
    add_frame(8'hFF, 12'd0, 1'b1);
    add_idle(4);
    reset_nodes();
    falls = leak_falls;
    play(random_offset(), kind);
    check_agree(name);
    if (leak_falls != falls) miss(name, "LEAK_N fell during the frames");
    if (leak_n[0] !== 1'b1) miss(name, "LEAK_N is not high after the frames");
    end_case();
    check(name);
  endtask

  task automatic threshold_outputs(input logic rate_value);
    rate = rate_value;
    bit_ns = rate_value ? 1000.0 : 8000.0;

    // reset
    begin_case();
    reset_threshold_outputs("threshold outputs through reset");
    end_case();

    // rate hold, both ways, and changed back during the hold
    for (int way = 0; way < 2; way++) begin
      rate_change("rate hold", 0.0);
      rate_change("rate hold, changed back 20.3 clocks later", 20.3);
      rate_change("rate hold, changed back 39.2 clocks later", 39.2);
      rate_change("rate hold, changed back 40.2 clocks later", 40.2);
      rate_change("rate hold, changed back 41.2 clocks later", 41.2);
    end

    // leak enable: DOUT pulses around LEAK_BITS, and the longest legal run of ones
    leak_pulse("leak, DOUT high 11.99 bits", 11.99);
    leak_pulse("leak, DOUT high 15.75 bits", 15.75);
    leak_pulse("leak, DOUT high 16.5 bits", 16.5);
    leak_pulse("leak, DOUT high 20 bits", 20.0);
    leak_pulse("leak, DOUT high 100 bits", 100.0);
    for (int kind = 0; kind <= DRAWN; kind++)
      leak_frames($sformatf("leak, 0xff frames back to back, stretch %0d", kind), kind);
  endtask

  initial begin
    int sweep;
    int pairs;
    int rate_only;
    int drawn;
    if (!$value$plusargs("sweep=%d", sweep)) sweep = 32;
    if (!$value$plusargs("pairs=%d", pairs)) pairs = 32;
    if (!$value$plusargs("rate=%d", rate_only)) rate_only = -1;
    if (!$value$plusargs("drawn=%d", drawn)) drawn = 0;
    if (drawn > 0) begin
      if (!($value$plusargs("rise_low=%f", rise_low) && $value$plusargs("rise_high=%f", rise_high) &&
            $value$plusargs("fall_low=%f", fall_low) && $value$plusargs("fall_high=%f", fall_high)))
        $fatal(1, "drawn cases need +rise_low, +rise_high, +fall_low and +fall_high, in bit periods");
      $display("drawn delays: rise %0.3f to %0.3f, fall %0.3f to %0.3f bit", rise_low, rise_high, fall_low, fall_high);
    end

    if (rate_only != 0) begin
      run_rate(1'b1, sweep, pairs, drawn);
      threshold_outputs(1'b1);
    end
    if (rate_only != 1) begin
      run_rate(1'b0, sweep, pairs, drawn);
      threshold_outputs(1'b0);
    end

    $display("cases run: %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
