// Cosimulation top that gives the synthesised transmitter one input and one output vector for ngspice.
`timescale 1ns / 1ps

// d_cosim passes each vector most significant bit first, so the deck lists
// the nodes in exactly this order:
//   digital_in  = {clk, rst_n, event_ready, spike_out[3], spike_out[2], spike_out[1], spike_out[0]}
//   digital_out = {event_valid, event_addr[1], event_addr[0], overflow}
module array_cosim (
  input  wire [6:0] digital_in,
  output wire [3:0] digital_out
);

  wire       event_valid;
  wire [1:0] event_addr;
  wire       overflow;
  wire [7:0] lost_spikes;  // not brought out; overflow stands for it

  azune_aer transmitter (
    .clk        (digital_in[6]),
    .rst_n      (digital_in[5]),
    .event_ready(digital_in[4]),
    .spike_out  (digital_in[3:0]),
    .event_valid(event_valid),
    .event_addr (event_addr),
    .overflow   (overflow),
    .lost_spikes(lost_spikes)
  );

  assign digital_out = {event_valid, event_addr, overflow};

endmodule
