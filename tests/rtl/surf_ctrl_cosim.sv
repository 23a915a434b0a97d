// surf_ctrl in ngspice d_cosim
`timescale 1ps / 1ps

// Keep to one input and one output vector, because the co-simulation maps node lists onto whole ports, most
// significant bit first. inputs is {clk_logic, late, rst_n}, outputs is {coarse, fine, state, out_of_range,
// lock_lost, locked}.
module surf_ctrl_cosim #(
    parameter int PRESET_BAND = 2,
    parameter int PRESET_FINE = 12,
    parameter int CELL_UNITS = 24,
    parameter bit WARM = 1'b1,
    parameter bit HOLD = 1'b0
) (
    input wire [2:0] inputs,
    output wire [13:0] outputs
);

  localparam logic [2:0] ACQUIRE = 3'd2;

  wire clk = inputs[2];
  wire late = inputs[1];
  wire rst_n = inputs[0];
  logic [2:0] coarse;
  logic [4:0] fine;
  logic locked, lock_lost, out_of_range;
  logic [2:0] reg_addr;
  logic [7:0] reg_wdata;
  logic reg_write;
  logic [7:0] reg_rdata;

  // Clock the reset synchroniser and the two register writes from four short pulses
  // They fall in the low half of clk_logic that follows the reset release, so the warm start comes at the next
  // rising edge of clk_logic instead of the fifth. That cuts 8 ns of stage time ahead of the first decision, and
  // acquisition runs on clk_logic alone. The four pulses take 400 ps, well inside the 830 ps low half at 4.8 GHz.
  logic boot_clock = 1'b0;

  initial begin
    @(posedge rst_n);
    @(negedge clk);
    repeat (4) begin
      #50 boot_clock = 1'b1;
      #50 boot_clock = 1'b0;
    end
  end

  wire ctrl_clock = clk | boot_clock;

  surf_ctrl #(.CELL_UNITS(CELL_UNITS)) ctrl (
      .clk(ctrl_clock), .rst_n_async(rst_n), .late, .coarse, .fine, .locked, .lock_lost, .out_of_range,
      .reg_addr, .reg_wdata, .reg_write, .reg_rdata
  );

  // Hold the preset code from time zero, with the logic out of the loop, to read the detector at one code
  assign outputs = HOLD ? {3'(PRESET_BAND), 5'(PRESET_FINE), 6'd0}
                        : {coarse, fine, ctrl.state, out_of_range, lock_lost, locked};

  // Write PRESET, then CTRL with restart and warm (or cold), once the reset synchroniser has let go
  logic [2:0] sequence_step;

  always_ff @(posedge ctrl_clock or negedge rst_n)
    if (!rst_n) sequence_step <= 3'd0;
    else if (sequence_step != 3'd7) sequence_step <= sequence_step + 3'd1;

  always_comb begin
    reg_write = 1'b0;
    reg_addr = 3'd3;
    reg_wdata = 8'd0;
    if (sequence_step == 3'd2) begin
      reg_write = 1'b1;
      reg_addr = 3'd1;
      reg_wdata = {3'(PRESET_BAND), 5'(PRESET_FINE)};
    end else if (sequence_step == 3'd3) begin
      reg_write = 1'b1;
      reg_addr = 3'd0;
      reg_wdata = {4'b0000, 1'b1, WARM, 2'b01};
    end
  end

  // Log the decisions in acquisition or at a held code, and the lock
  int decisions = 0;
  logic was_locked = 1'b0;

  always @(posedge clk) begin
    if (ctrl.state == ACQUIRE && !HOLD) begin
      decisions++;
      $display("cosim: %0t ps decision %0d late %b at band %0d fine %0d", $time, decisions, late, coarse, fine);
    end
    if (HOLD) $display("cosim: %0t ps held late %b at band %0d fine %0d", $time, late, PRESET_BAND, PRESET_FINE);
    #1;
    if (locked && !was_locked)
      $display("cosim: %0t ps locked after %0d decisions at band %0d fine %0d", $time, decisions, coarse, fine);
    was_locked = locked;
  end

endmodule
