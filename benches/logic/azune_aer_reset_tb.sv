// Reset test of azune_aer from unknown state, with spikes and event_ready moving throughout.
`timescale 1ns / 1ps

module azune_aer_reset_tb;

  localparam real PERIOD_NS     = 50.0;      // 20 MHz
  localparam int  STREAMS       = 6;
  localparam int  TRIALS        = 12;
  localparam int  BEFORE_RESET  = 10;        // cycles of random inputs on unknown state
  localparam int  AFTER_RELEASE = 32;        // cycles checked after rst_n rises

  `include "azune_aer_harness.svh"

  // INPUTS
  // Pulses here are as short as 50 ns and come far faster than any neuron
  // fires, so that edges of spike_out meet both edges of rst_n.
  task automatic pulses(input int neuron);
    #(draw(neuron, 0, 500000) / 1000.0);
    forever begin
      spike_out[neuron] = 1'b1;
      #(draw(neuron, 50000, 400000) / 1000.0);
      spike_out[neuron] = 1'b0;
      #(draw(neuron, 50000, 1000000) / 1000.0);
    end
  endtask

  always @(negedge clk) event_ready = draw(4, 0, 1) == 1;

  // CHECKER
  // Outputs are checked on both clk edges and on every change, from the first
  // clk edge after rst_n falls to AFTER_RELEASE cycles after it rises. While
  // rst_n is low they must also hold their reset values.
  bit watching = 1'b0;
  bit in_reset = 1'b0;
  int unknown_outputs = 0, wrong_reset_values = 0, checked_samples = 0;

  task automatic check_outputs();
    if (watching) begin
      checked_samples++;
      if ((^outputs) === 1'bx)
        unknown_outputs++;
      else if (in_reset && (event_valid !== 1'b0 || overflow !== 1'b0 || lost_spikes !== 8'd0))
        wrong_reset_values++;
    end
  endtask

  always @(posedge clk or negedge clk) check_outputs();
  always @(outputs) check_outputs();

  // SEQUENCE
  initial begin
    void'($value$plusargs("seed=%d", seed));
    for (int stream = 0; stream < STREAMS; stream++)
      streams[stream] = 32'h9e3779b9 * (seed * 8 + stream + 1) | 32'h1;

    rst_n     = 1'b1;
    spike_out = '0;
    fork
      pulses(0);
      pulses(1);
      pulses(2);
      pulses(3);
    join_none
    repeat (BEFORE_RESET) @(posedge clk);

    for (int trial = 0; trial < TRIALS; trial++) begin
      #(draw(5, 0, 49999) / 1000.0);
      rst_n = 1'b0;
      in_reset = 1'b1;
      @(posedge clk);
      watching = 1'b1;
      repeat (draw(5, 1, 6)) @(posedge clk);
      #(draw(5, 0, 49999) / 1000.0);
      rst_n = 1'b1;
      in_reset = 1'b0;
      repeat (AFTER_RELEASE) @(posedge clk);
      watching = 1'b0;
      repeat (draw(5, 10, 60)) @(posedge clk);
    end

    $display("reset_trials = %0d", TRIALS);
    $display("checked_samples = %0d", checked_samples);
    $display("wrong_reset_values = %0d", wrong_reset_values);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("end of bench");
    $finish;
  end

endmodule
