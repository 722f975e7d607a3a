// Self-checking bench of azune_aer with a random run, simultaneous bursts and an overflow run.
`timescale 1ns / 1ps

module azune_aer_tb;

  localparam real PERIOD_NS      = 50.0;     // 20 MHz
  localparam int  STREAMS        = 5;        // four neurons and event_ready
  localparam int  LATENCY_LIMIT  = 8;        // clk edges with event_ready high
  localparam int  LONGEST_LOW    = 6;        // event_ready low run in the random run
  localparam int  QUEUE_DEPTH    = 64;
  localparam int  RANDOM_SPIKES  = 250;      // each neuron
  localparam int  BURSTS         = 16;
  localparam int  HOLDS          = 3;        // before the exact read
  localparam int  HOLD_SPIKES    = 9;        // at most, each neuron and hold
  localparam int  SATURATING     = 70;       // each neuron, in the last hold

  typedef enum int {READY_LOW, READY_HIGH, READY_RANDOM} ready_mode_t;

  `include "azune_aer_harness.svh"

  task automatic seed_streams(input int phase);
    for (int stream = 0; stream < STREAMS; stream++)
      streams[stream] = 32'h9e3779b9 * (seed * 16 + phase * 5 + stream + 1) | 32'h1;
  endtask

  // SPIKE MODEL
  // Widths are drawn on a log scale from 50 ns to 3.5 us, so short pulses are
  // as common as long ones.
  real shortest_width = 1.0e9, longest_width = 0.0;

  task automatic fire(input int neuron, input real width_ns);
    spike_out[neuron] = 1'b1;
    spike_rose(neuron);
    #(width_ns);
    spike_out[neuron] = 1'b0;
  endtask

  function automatic real random_width(input int neuron);
    random_width = 50.0 * $exp($ln(70.0) * draw(neuron, 0, 100000) / 100000.0);
    if (random_width < shortest_width) shortest_width = random_width;
    if (random_width > longest_width)  longest_width  = random_width;
  endfunction

  // Rise to rise, in ps so that edges fall anywhere in the clk period
  task automatic train(input int neuron, input int count, input int shortest_ps, input int longest_ps);
    real width, interval;
    #(draw(neuron, 0, 5000000) / 1000.0);
    repeat (count) begin
      width    = random_width(neuron);
      interval = draw(neuron, shortest_ps, longest_ps) / 1000.0;
      fire(neuron, width);
      #(interval - width);
    end
  endtask

  task automatic trains(input int count, input int shortest_ps, input int longest_ps);
    fork
      train(0, count, shortest_ps, longest_ps);
      train(1, count, shortest_ps, longest_ps);
      train(2, count, shortest_ps, longest_ps);
      train(3, count, shortest_ps, longest_ps);
    join
  endtask

  // A count of zero leaves that neuron silent for the whole train
  task automatic uneven_trains(input int most, input int shortest_ps, input int longest_ps);
    fork
      train(0, draw(0, 0, most), shortest_ps, longest_ps);
      train(1, draw(1, 0, most), shortest_ps, longest_ps);
      train(2, draw(2, 0, most), shortest_ps, longest_ps);
      train(3, draw(3, 0, most), shortest_ps, longest_ps);
    join
  endtask

  // EVENT_READY
  ready_mode_t ready_mode = READY_LOW;
  int          low_run = 0;

  always @(negedge clk) begin
    case (ready_mode)
      READY_HIGH: event_ready = 1'b1;
      READY_LOW:  event_ready = 1'b0;
      default:    event_ready = (low_run >= LONGEST_LOW) ? 1'b1 : draw(4, 0, 1) == 1;
    endcase
    low_run = event_ready ? 0 : low_run + 1;
  end

  // EXPECTED EVENTS
  // Every spike that the loss rule keeps waits in its neuron's queue, stamped
  // with the count of ready edges at its rise. The rule itself is modelled on
  // its own: a spike that comes while its neuron is still pending is lost.
  int ready_edges = 0;
  int stamps [0:3][0:QUEUE_DEPTH-1];
  int head [0:3], tail [0:3];
  bit model_pending [0:3];
  int model_lost = 0;

  int spikes, events, missing, extra, wrong_address, late, offer_changes, unknown_cycles;
  int worst_latency;
  bit overflow_seen;

  function automatic int outstanding(input int neuron);
    outstanding = tail[neuron] - head[neuron];
  endfunction

  function automatic void spike_rose(input int neuron);
    spikes++;
    if (model_pending[neuron]) begin
      model_lost++;
    end else begin
      model_pending[neuron] = 1'b1;
      stamps[neuron][tail[neuron] % QUEUE_DEPTH] = ready_edges;
      tail[neuron]++;
    end
  endfunction

  function automatic void event_taken(input int address);
    int latency, others;
    events++;
    model_pending[address] = 1'b0;
    if (outstanding(address) > 0) begin
      latency = ready_edges - stamps[address][head[address] % QUEUE_DEPTH];
      head[address]++;
      if (latency > worst_latency) worst_latency = latency;
      if (latency > LATENCY_LIMIT) late++;
    end else begin
      others = 0;
      for (int neuron = 0; neuron < 4; neuron++)
        others += outstanding(neuron);
      if (others > 0) wrong_address++;
      else            extra++;
    end
  endfunction

  // CHECKER
  // Outputs are read before this edge's updates land. An offer that is not
  // taken must stay on event_valid with the same address.
  bit       checking = 1'b0;
  bit       held = 1'b0;
  logic [1:0] held_address;

  always @(posedge clk) begin
    if (checking) begin
      if ((^outputs) === 1'bx) begin
        unknown_cycles++;
      end else begin
        if (held && !(event_valid && event_addr == held_address)) offer_changes++;
        if (event_ready) ready_edges++;
        if (event_valid && event_ready) event_taken(event_addr);
        if (overflow) overflow_seen = 1'b1;
      end
      held         = event_valid === 1'b1 && event_ready === 1'b0;
      held_address = event_addr;
    end
  end

  task automatic clear_counts();
    spikes = 0; events = 0; missing = 0; extra = 0; wrong_address = 0;
    late = 0; offer_changes = 0; unknown_cycles = 0; worst_latency = 0;
    overflow_seen = 1'b0; model_lost = 0; held = 1'b0;
    for (int neuron = 0; neuron < 4; neuron++) begin
      head[neuron] = 0;
      tail[neuron] = 0;
      model_pending[neuron] = 1'b0;
    end
  endtask

  task automatic count_missing();
    for (int neuron = 0; neuron < 4; neuron++)
      missing += outstanding(neuron);
  endtask

  function automatic int check_failures();
    check_failures = missing + extra + wrong_address + offer_changes + unknown_cycles;
  endfunction

  // RESET
  task automatic reset_dut();
    checking = 1'b0;
    ready_mode = READY_LOW;
    spike_out = '0;
    @(negedge clk) rst_n = 1'b0;
    repeat (4) @(negedge clk);
    rst_n = 1'b1;
    repeat (4) @(negedge clk);
    clear_counts();
    checking = 1'b1;
  endtask

  // BURST
  // Four spikes rise at once at a new phase of clk each time. The cycles are
  // counted in clk edges from the rise to the edge that puts the last of the
  // four addresses on event_valid.
  int burst_cycles = 0;

  task automatic burst(input int index);
    bit [3:0] offered;
    int edges;
    real width;
    @(posedge clk);
    #(PERIOD_NS * (index + 0.98) / BURSTS);
    width = 50.0 + draw(index % 4, 0, 3450);
    fork
      fire(0, width);
      fire(1, width);
      fire(2, width);
      fire(3, width);
    join_none
    offered = '0;
    edges = 0;
    while (offered != 4'b1111 && edges <= 4 * LATENCY_LIMIT) begin
      @(posedge clk);
      edges++;
      @(negedge clk);
      if (event_valid === 1'b1 && (^event_addr) !== 1'bx) offered[event_addr] = 1'b1;
    end
    if (edges > burst_cycles) burst_cycles = edges;
    wait (spike_out == 4'b0000);
    repeat (10) @(posedge clk);
  endtask

  // OVERFLOW RUN
  // event_ready is held low while every neuron fires, then released well away
  // from any spike, so the modelled loss matches the rule exactly.
  int lost_read_first, lost_expected_first, lost_read_saturated, lost_expected_saturated;
  int lost_error, overflow_raised;

  task automatic hold_and_release(input int most);
    ready_mode = READY_LOW;
    uneven_trains(most, 5000000, 12000000);
    repeat (20) @(negedge clk);
    ready_mode = READY_HIGH;
    repeat (40) @(negedge clk);
  endtask

  function automatic int difference(input int a, input int b);
    difference = a > b ? a - b : b - a;
  endfunction

  // SEQUENCE
  int random_failures, burst_failures, overflow_failures;

  initial begin
    void'($value$plusargs("seed=%d", seed));
    spike_out   = '0;
    event_ready = 1'b0;
    rst_n       = 1'b1;

    // random run
    seed_streams(0);
    reset_dut();
    ready_mode = READY_RANDOM;
    trains(RANDOM_SPIKES, 5000000, 10000000);
    ready_mode = READY_HIGH;
    repeat (40) @(negedge clk);
    count_missing();
    random_failures = check_failures() + late + (lost_spikes !== 8'd0) + overflow_seen + (model_lost != 0);
    $display("random_spikes = %0d", spikes);
    $display("random_events = %0d", events);
    $display("random_missing = %0d", missing);
    $display("random_extra = %0d", extra);
    $display("random_wrong_address = %0d", wrong_address);
    $display("random_late = %0d", late);
    $display("random_offer_changes = %0d", offer_changes);
    $display("random_unknown_cycles = %0d", unknown_cycles);
    $display("random_worst_latency = %0d", worst_latency);
    $display("random_lost_read = %0d", lost_spikes);
    $display("random_lost_expected = %0d", model_lost);
    $display("random_overflow_seen = %0d", overflow_seen);
    $display("random_failures = %0d", random_failures);
    $display("shortest_width_ns = %0.1f", shortest_width);
    $display("longest_width_ns = %0.1f", longest_width);

    // bursts
    seed_streams(1);
    reset_dut();
    ready_mode = READY_HIGH;
    for (int index = 0; index < BURSTS; index++)
      burst(index);
    count_missing();
    burst_failures = check_failures() + late + (lost_spikes !== 8'd0) + overflow_seen;
    $display("burst_spikes = %0d", spikes);
    $display("burst_events = %0d", events);
    $display("burst_cycles = %0d", burst_cycles);
    $display("burst_failures = %0d", burst_failures);

    // overflow run
    seed_streams(2);
    reset_dut();
    repeat (HOLDS) hold_and_release(HOLD_SPIKES);
    lost_read_first     = lost_spikes;
    lost_expected_first = model_lost;
    overflow_raised     = overflow === 1'b1;
    ready_mode = READY_LOW;
    trains(SATURATING, 5000000, 6000000);
    repeat (20) @(negedge clk);
    ready_mode = READY_HIGH;
    repeat (40) @(negedge clk);
    lost_read_saturated     = lost_spikes;
    lost_expected_saturated = model_lost > 255 ? 255 : model_lost;
    count_missing();
    lost_error = difference(lost_read_first, lost_expected_first)
               + difference(lost_read_saturated, lost_expected_saturated);
    overflow_failures = check_failures();
    $display("overflow_spikes = %0d", spikes);
    $display("overflow_events = %0d", events);
    $display("overflow_lost_read = %0d", lost_read_first);
    $display("overflow_lost_expected = %0d", lost_expected_first);
    $display("overflow_saturated_read = %0d", lost_read_saturated);
    $display("overflow_saturated_expected = %0d", lost_expected_saturated);
    $display("overflow_lost_error = %0d", lost_error);
    $display("overflow_raised = %0d", overflow_raised);
    $display("overflow_failures = %0d", overflow_failures);

    $display("failures = %0d", random_failures + burst_failures + overflow_failures);
    $display("end of bench");
    $finish;
  end

endmodule
