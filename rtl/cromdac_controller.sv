// Test-mode controller of the cromdac stage.
//
// A tester shifts 12-bit frames into sdi while sen is high: a write flag, a 3-bit address and
// 8 data bits, all sampled on the rising clock edge (the rising edge of p1). Register 0 holds the
// test-path and forced-code lines, which drive the stage straight from their flip-flops. Writing
// the arm bit of register 1 captures dh and dl on the next eight rising edges, one conversion
// each, and registers 2 and 3 shift those decisions out on sdo in the order they were taken.

module cromdac_controller (
    input  logic clk,
    input  logic rst_n,
    input  logic sen,
    input  logic sdi,
    output logic sdo,
    input  logic dh,
    input  logic dl,
    output logic tm_en,
    output logic tsel1,
    output logic tsel0,
    output logic fen,
    output logic fup,
    output logic fdn
);

  localparam logic [2:0] ADDR_CONFIG = 3'd0;
  localparam logic [2:0] ADDR_CAPTURE = 3'd1;
  localparam logic [2:0] ADDR_DECISIONS_FIRST = 3'd2;
  localparam logic [2:0] ADDR_DECISIONS_LAST = 3'd3;

  localparam int FRAME_BITS = 12;
  localparam int SLOTS = 8;

  // reset: asynchronous assertion, release on a clock edge
  logic [1:0] reset_sync;
  logic reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // serial frame
  logic [3:0] bit_count;
  logic [10:0] frame;
  logic [7:0] read_shift;
  logic [2:0] read_address;
  logic [7:0] read_data;
  logic write_strobe;
  logic [5:0] write_data;
  logic [2:0] write_address;

  assign write_strobe = sen && (bit_count == 4'(FRAME_BITS - 1)) && frame[10];
  assign write_address = frame[9:7];
  assign write_data = {frame[4:0], sdi};  // data bits 7 and 6 are not stored
  assign read_address = {frame[1:0], sdi};

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      bit_count <= '0;
      frame <= '0;
    end else if (!sen) begin
      bit_count <= '0;
    end else if (bit_count != 4'(FRAME_BITS)) begin
      bit_count <= bit_count + 4'd1;
      frame <= {frame[9:0], sdi};
    end

  // The read word is loaded on the edge that takes the last address bit, so the tester finds
  // data bit 7 on sdo at the next rising edge.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) read_shift <= '0;
    else if (!sen) read_shift <= '0;
    else if (bit_count == 4'd3 && !frame[2]) read_shift <= read_data;
    else read_shift <= {read_shift[6:0], 1'b0};

  assign sdo = read_shift[7];

  // configuration register
  logic [5:0] config_bits;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) config_bits <= '0;
    else if (write_strobe && write_address == ADDR_CONFIG) config_bits <= write_data[5:0];

  assign tm_en = config_bits[0];
  assign tsel0 = config_bits[1];
  assign tsel1 = config_bits[2];
  assign fen = config_bits[3];
  assign fup = config_bits[4];
  assign fdn = config_bits[5];

  // decision capture
  logic [3:0] remaining;
  logic full;
  logic [2*SLOTS-1:0] decisions;
  logic busy;

  assign busy = remaining != '0;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      remaining <= '0;
      full <= 1'b0;
      decisions <= '0;
    end else if (write_strobe && write_address == ADDR_CAPTURE && write_data[0]) begin
      remaining <= 4'(SLOTS);
      full <= 1'b0;
      decisions <= '0;
    end else if (busy) begin
      remaining <= remaining - 4'd1;
      full <= remaining == 4'd1;
      decisions <= {decisions[2*SLOTS-3:0], dh, dl};
    end

  // read multiplexer
  logic [7:0] decisions_first, decisions_last;

  assign {decisions_first, decisions_last} = decisions;

  always_comb
    case (read_address)
      ADDR_CONFIG: read_data = {2'b00, config_bits};
      ADDR_CAPTURE: read_data = {6'b000000, full, busy};
      ADDR_DECISIONS_FIRST: read_data = decisions_first;
      ADDR_DECISIONS_LAST: read_data = decisions_last;
      default: read_data = '0;
    endcase

endmodule
