// Address-event transmitter that turns four spike_out pulses into events for the routing logic.
module azune_aer (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [3:0] spike_out,
  output logic       event_valid,
  output logic [1:0] event_addr,
  input  logic       event_ready,
  output logic       overflow,
  output logic [7:0] lost_spikes   // saturates at 255
);

  // RESET
  // Asserted at once, released on clk through two flops.
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // SPIKE TOGGLES
  // Each spike_out clocks a flop of its own, so a pulse of any width is caught
  // without sampling. spike_out falls in about 3.5 ns at slow, over the flop's
  // 1.5 ns clock transition, so it passes a clock buffer first. The toggles are
  // reset by rst_n directly, since no spike clock is synchronous to clk.
  logic [3:0] spike_clock;
  logic [3:0] toggle;

  for (genvar n = 0; n < 4; n++) begin : g_neuron
    logic flop;

    sky130_fd_sc_hd__clkbuf_1 spike_buffer (.A(spike_out[n]), .X(spike_clock[n]));

    always_ff @(posedge spike_clock[n] or negedge rst_n)
      if (!rst_n) flop <= 1'b0;
      else        flop <= ~flop;

    assign toggle[n] = flop;
  end

  // SYNCHRONISER
  logic [3:0] sync_first, sync_second, sync_last;
  logic [3:0] arrived;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      sync_first  <= '0;
      sync_second <= '0;
      sync_last   <= '0;
    end else begin
      sync_first  <= toggle;
      sync_second <= sync_first;
      sync_last   <= sync_second;
    end

  assign arrived = sync_second ^ sync_last;

  // PENDING SPIKES
  logic [3:0] pending, taken, waiting, lost;

  assign taken   = (event_valid && event_ready) ? 4'b0001 << event_addr : 4'b0000;
  assign waiting = pending & ~taken;
  assign lost    = arrived & waiting;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) pending <= '0;
    else          pending <= waiting | arrived;

  // ROUND-ROBIN OFFER
  // The search starts after the address offered last, which event_addr holds.
  function automatic logic [1:0] next_after(input logic [3:0] request, input logic [1:0] previous);
    logic [1:0] candidate;
    next_after = previous;
    for (int step = 4; step >= 1; step--) begin
      candidate = previous + step[1:0];
      if (request[candidate]) next_after = candidate;
    end
  endfunction

  logic [3:0] eligible;
  assign eligible = waiting | arrived;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      event_valid <= 1'b0;
      event_addr  <= 2'd3;
    end else if (!event_valid || event_ready) begin
      event_valid <= |eligible;
      if (|eligible) event_addr <= next_after(eligible, event_addr);
    end

  // OVERFLOW
  logic [2:0] lost_now;
  logic [8:0] lost_sum;

  assign lost_now = 3'(lost[0]) + 3'(lost[1]) + 3'(lost[2]) + 3'(lost[3]);
  assign lost_sum = 9'(lost_spikes) + 9'(lost_now);

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      overflow    <= 1'b0;
      lost_spikes <= '0;
    end else if (|lost) begin
      overflow    <= 1'b1;
      lost_spikes <= lost_sum[8] ? 8'hff : lost_sum[7:0];
    end

endmodule
