// DUT
logic       clk = 1'b0;
logic       rst_n;
logic [3:0] spike_out;
logic       event_valid;
logic [1:0] event_addr;
logic       event_ready;
logic       overflow;
logic [7:0] lost_spikes;

azune_aer dut (.*);

// Icarus 13 gives $isunknown of some concatenations as 1 with every bit
// known, so the outputs are gathered on a wire and reduced to find an x or z.
wire [11:0] outputs = {event_valid, event_addr, overflow, lost_spikes};

always #(PERIOD_NS / 2.0) clk = ~clk;

// RANDOM STREAMS
// One xorshift stream per process, so a change in one process leaves the
// others' draws alone.
logic [31:0] streams [0:STREAMS-1];
int          seed = 1;

function automatic int draw(input int stream, input int low, input int high);
  logic [31:0] x;
  x = streams[stream];
  x ^= x << 13;
  x ^= x >> 17;
  x ^= x << 5;
  streams[stream] = x;
  draw = low + int'(x % (high - low + 1));
endfunction
