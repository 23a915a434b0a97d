// Surfing stage controller
`timescale 1ps / 1ps

module surf_ctrl #(
    parameter int CELL_UNITS = 24,
    parameter int HOP_UP = 29,
    parameter int HOP_DOWN = 2,
    parameter int ACQUIRE_LIMIT = 48,
    parameter int RUN_LIMIT = 16,
    parameter int RETRY_CYCLES = 4096
) (
    input  logic       clk,
    input  logic       rst_n_async,
    input  logic       late,
    output logic [2:0] coarse,
    output logic [4:0] fine,
    output logic       locked,
    output logic       lock_lost,
    output logic       out_of_range,
    input  logic [2:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_write,
    output logic [7:0] reg_rdata
);

  // States
  localparam logic [2:0] IDLE = 3'd0;
  localparam logic [2:0] SEARCH = 3'd1;
  localparam logic [2:0] ACQUIRE = 3'd2;
  localparam logic [2:0] TRACK = 3'd3;
  localparam logic [2:0] RANGE = 3'd4;
  localparam logic [2:0] MANUAL = 3'd5;

  // Register addresses
  localparam logic [2:0] ADDR_CTRL = 3'd0;
  localparam logic [2:0] ADDR_PRESET = 3'd1;
  localparam logic [2:0] ADDR_TRIM = 3'd2;
  localparam logic [2:0] ADDR_STATUS = 3'd3;
  localparam logic [2:0] ADDR_CODES = 3'd4;

  localparam logic [4:0] FINE_MID = 5'd16;
  localparam logic [4:0] HOP_UP_FINE = 5'(HOP_UP);
  localparam logic [4:0] HOP_DOWN_FINE = 5'(HOP_DOWN);
  localparam logic [6:0] SEARCH_UNITS = 7'd4;
  localparam int RETRY_BITS = $clog2(RETRY_CYCLES);
  localparam int RUN_BITS = $clog2(RUN_LIMIT + 1);

  // Refuse a run limit of no step
  if (RUN_LIMIT < 1) begin : gen_run_check
    $error("surf_ctrl: RUN_LIMIT must be 1 or more");
  end

  // Refuse hop codes that could hop straight back or leave the fine range
  if (HOP_UP + 1 - CELL_UNITS <= HOP_DOWN || HOP_DOWN - 1 + CELL_UNITS >= HOP_UP || CELL_UNITS > HOP_UP + 1 ||
      CELL_UNITS < 1 || HOP_UP > 31 || HOP_DOWN < 0 || HOP_DOWN - 1 + CELL_UNITS > 31) begin : gen_hop_check
    $error("surf_ctrl: HOP_UP, HOP_DOWN and CELL_UNITS give no hop hysteresis");
  end

  // Synchronise the reset release
  logic [1:0] rst_sync;
  logic rst_n;

  always_ff @(posedge clk or negedge rst_n_async)
    if (!rst_n_async) rst_sync <= 2'b00;
    else rst_sync <= {rst_sync[0], 1'b1};

  assign rst_n = rst_sync[1];

  // Write registers
  logic ctrl_enable, ctrl_manual, ctrl_warm, restart_request;
  logic [7:0] preset;
  logic [1:0] kexp_offset;
  logic [2:0] state;
  logic lost_clear;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      ctrl_enable <= 1'b1;
      ctrl_manual <= 1'b0;
      ctrl_warm <= 1'b0;
      restart_request <= 1'b0;
      preset <= {3'd0, FINE_MID};
      // K resets to 256 (exponent 8). At 128 a null between two codes gives a one-step trim bandwidth
      // above 1 MHz at tt and ff.
      kexp_offset <= 2'd1;
    end else begin
      restart_request <= 1'b0;
      if (reg_write)
        case (reg_addr)
          ADDR_CTRL: begin
            ctrl_enable <= reg_wdata[0];
            ctrl_manual <= reg_wdata[1];
            ctrl_warm <= reg_wdata[2];
            restart_request <= reg_wdata[3];
          end
          ADDR_PRESET: preset <= reg_wdata;
          // Clamp the K exponent to 7..10
          ADDR_TRIM:
            if (reg_wdata < 8'd7) kexp_offset <= 2'd0;
            else if (reg_wdata > 8'd10) kexp_offset <= 2'd3;
            else kexp_offset <= 2'(reg_wdata - 8'd7);
          default: ;
        endcase
    end

  assign lost_clear = reg_write && reg_addr == ADDR_STATUS && reg_wdata[1];

  // Read registers
  always_comb
    case (reg_addr)
      ADDR_CTRL: reg_rdata = {5'd0, ctrl_warm, ctrl_manual, ctrl_enable};
      ADDR_PRESET: reg_rdata = preset;
      ADDR_TRIM: reg_rdata = 8'd7 + {6'd0, kexp_offset};
      ADDR_STATUS: reg_rdata = {1'b0, state, 1'b0, out_of_range, lock_lost, locked};
      ADDR_CODES: reg_rdata = {coarse, fine};
      default: reg_rdata = 8'd0;
    endcase

  // Step fine by one, hopping bands at equal load
  // A hop up from HOP_UP lands well above HOP_DOWN and a hop down from HOP_DOWN well below HOP_UP, so the
  // next step in the other direction never hops back.
  logic step_up;
  logic [2:0] step_coarse;
  logic [4:0] step_fine;
  logic step_blocked;

  always_comb begin
    step_coarse = coarse;
    step_fine = fine;
    step_blocked = 1'b0;
    if (step_up) begin
      if (coarse != 3'd7 && fine >= HOP_UP_FINE) begin
        step_coarse = coarse + 3'd1;
        step_fine = 5'({2'b00, fine} + 7'd1 - 7'(CELL_UNITS));
      end else if (fine == 5'd31) step_blocked = 1'b1;
      else step_fine = fine + 5'd1;
    end else begin
      if (coarse != 3'd0 && fine <= HOP_DOWN_FINE) begin
        step_coarse = coarse - 3'd1;
        step_fine = 5'({2'b00, fine} - 7'd1 + 7'(CELL_UNITS));
      end else if (fine == 5'd0) step_blocked = 1'b1;
      else step_fine = fine - 5'd1;
    end
  end

  logic step_hops;
  assign step_hops = step_coarse != coarse;

  // Advance the search by four units, hopping past HOP_UP at equal load
  logic [6:0] search_sum;
  logic [2:0] search_coarse;
  logic [4:0] search_fine;
  logic search_top;

  assign search_sum = {2'b00, fine} + SEARCH_UNITS;

  always_comb begin
    search_coarse = coarse;
    search_fine = fine;
    search_top = 1'b0;
    if (coarse != 3'd7 && search_sum > 7'(HOP_UP)) begin
      search_coarse = coarse + 3'd1;
      search_fine = 5'(search_sum - 7'(CELL_UNITS));
    end else if (search_sum > 7'd31) begin
      if (fine == 5'd31) search_top = 1'b1;
      else search_fine = 5'd31;
    end else search_fine = 5'(search_sum);
  end

  // Flag codes near an end-band rail
  logic near_rail;
  assign near_rail = (coarse == 3'd0 && fine <= 5'd2) || (coarse == 3'd7 && fine >= 5'd29);

  // Accumulate decisions for the drift trim
  logic signed [11:0] trim_sum, trim_next, trim_limit;
  assign trim_next = late ? trim_sum + 12'sd1 : trim_sum - 12'sd1;
  assign trim_limit = 12'sd128 <<< kexp_offset;

  // Run the sequence
  logic [1:0] settle_count;
  logic [2:0] vote_count;
  logic [3:0] late_votes;
  logic pair_second;
  logic have_direction, last_up;
  logic [2:0] alternations;
  logic [5:0] acquire_steps;
  logic [RUN_BITS-1:0] run_count;
  logic [1:0] restarts;
  logic relock_start, relocking;
  logic [RETRY_BITS-1:0] retry_count;
  logic start;

  assign step_up = late;

  assign start = restart_request || (state == IDLE && ctrl_enable && !ctrl_manual);

  // Start the search with all loads off
  task automatic start_search;
    state <= SEARCH;
    coarse <= 3'd0;
    fine <= 5'd0;
    relock_start <= 1'b0;
    relocking <= 1'b0;
    settle_count <= 2'd0;
    vote_count <= 3'd0;
    late_votes <= 4'd0;
  endtask

  // Start the search one band below the code held at a loss, from all loads off in band 0
  task automatic relock_search;
    state <= SEARCH;
    coarse <= coarse == 3'd0 ? 3'd0 : coarse - 3'd1;
    fine <= coarse == 3'd0 ? 5'd0 : fine;
    relock_start <= 1'b1;
    relocking <= 1'b1;
    settle_count <= 2'd0;
    vote_count <= 3'd0;
    late_votes <= 4'd0;
  endtask

  // Restart the search from all loads off after a first failure, and hold out of range after a second
  task automatic fail_search;
    if (restarts != 2'd0) begin
      state <= RANGE;
      out_of_range <= 1'b1;
      retry_count <= '0;
    end else begin
      restarts <= restarts + 2'd1;
      start_search();
    end
  endtask

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= IDLE;
      coarse <= 3'd0;
      fine <= 5'd0;
      settle_count <= 2'd0;
      vote_count <= 3'd0;
      late_votes <= 4'd0;
      pair_second <= 1'b0;
      have_direction <= 1'b0;
      last_up <= 1'b0;
      alternations <= 3'd0;
      acquire_steps <= 6'd0;
      trim_sum <= 12'sd0;
      run_count <= '0;
      restarts <= 2'd0;
      relock_start <= 1'b0;
      relocking <= 1'b0;
      retry_count <= '0;
      locked <= 1'b0;
      lock_lost <= 1'b0;
      out_of_range <= 1'b0;
    end else begin
      if (lost_clear) lock_lost <= 1'b0;

      if (!ctrl_enable) begin
        state <= IDLE;
        locked <= 1'b0;
      end else if (ctrl_manual) begin
        state <= MANUAL;
        locked <= 1'b0;
        coarse <= preset[7:5];
        fine <= preset[4:0];
      end else if (start) begin
        // Warm start goes straight to acquisition from PRESET
        locked <= 1'b0;
        pair_second <= 1'b0;
        have_direction <= 1'b0;
        alternations <= 3'd0;
        acquire_steps <= 6'd0;
        if (restart_request) restarts <= 2'd0;
        if (ctrl_warm) begin
          state <= ACQUIRE;
          coarse <= preset[7:5];
          fine <= preset[4:0];
        end else begin
          start_search();
        end
      end else
        case (state)
          // Search upward and stop at the first position that reads early
          SEARCH:
            if (settle_count != 2'd2) settle_count <= settle_count + 2'd1;
            else if (vote_count != 3'd7) begin
              vote_count <= vote_count + 3'd1;
              late_votes <= late_votes + {3'd0, late};
            end else begin
              vote_count <= 3'd0;
              late_votes <= 4'd0;
              settle_count <= 2'd0;
              relock_start <= 1'b0;
              if (late_votes + {3'd0, late} >= 4'd5 && !search_top) begin
                coarse <= search_coarse;
                fine <= search_fine;
              end else if (relock_start) begin
                // A relock whose first position reads early may start past T/2, where the decisions don't point
                // at the fundamental null, so search again from all loads off. This is not a failed search.
                start_search();
              end else begin
                state <= ACQUIRE;
                pair_second <= 1'b0;
                have_direction <= 1'b0;
                alternations <= 3'd0;
                acquire_steps <= 6'd0;
              end
            end

          // Act on the second decision of each pair only. The first can come from an edge that was already
          // in the line when the code changed, or from an error that has not settled yet.
          ACQUIRE: begin
            pair_second <= !pair_second;
            if (pair_second) begin
              acquire_steps <= acquire_steps + 6'd1;
              // A relock that reaches a range end has failed, since it may have climbed past T/2, and only a
              // cold search may set out_of_range
              if (step_blocked && relocking) fail_search();
              else if (step_blocked) begin
                state <= RANGE;
                out_of_range <= 1'b1;
                retry_count <= '0;
              end else begin
                coarse <= step_coarse;
                fine <= step_fine;
                have_direction <= 1'b1;
                last_up <= step_up;
                if (have_direction && step_up != last_up) begin
                  alternations <= alternations + 3'd1;

                  // Lock on the fourth alternation unless the null sits at an end rail
                  if (alternations == 3'd3) begin
                    if (near_rail && relocking) fail_search();
                    else if (near_rail) begin
                      state <= RANGE;
                      out_of_range <= 1'b1;
                      retry_count <= '0;
                    end else begin
                      state <= TRACK;
                      locked <= 1'b1;
                      out_of_range <= 1'b0;
                      restarts <= 2'd0;
                      relocking <= 1'b0;
                      trim_sum <= 12'sd0;
                      run_count <= '0;
                    end
                  end
                end else if (acquire_steps == 6'(ACQUIRE_LIMIT - 1)) begin
                  // Give up after too many steps and count it as a restart
                  fail_search();
                end
              end
            end
          end

          // Step fine when the decision sum reaches +-K
          TRACK:
            if (trim_next >= trim_limit || trim_next <= -trim_limit) begin
              trim_sum <= 12'sd0;
              last_up <= step_up;

              // Count the steps of a run without its band hops. A hop can move D by well under one fine step (about
              // half a step at ff), so a null that moves half a step would otherwise lengthen the run.
              if (step_up != last_up) run_count <= step_hops ? RUN_BITS'(0) : RUN_BITS'(1);
              else if (!step_hops) run_count <= run_count + RUN_BITS'(1);

              // Lose lock on a run past RUN_LIMIT or a push past an end rail. A loss is not a failed search, so
              // the relock starts below the code held here, and only a failed relock falls back to all loads off.
              if (step_blocked || (step_up == last_up && !step_hops && run_count == RUN_BITS'(RUN_LIMIT))) begin
                locked <= 1'b0;
                lock_lost <= 1'b1;
                relock_search();
              end else begin
                coarse <= step_coarse;
                fine <= step_fine;
              end
            end else trim_sum <= trim_next;

          // Hold the nearer end and retry the search now and then
          RANGE: begin
            if (coarse[2]) begin
              coarse <= 3'd7;
              fine <= 5'd31;
            end else begin
              coarse <= 3'd0;
              fine <= 5'd0;
            end
            retry_count <= retry_count + 1'b1;
            if (retry_count == RETRY_BITS'(RETRY_CYCLES - 1)) begin
              start_search();
            end
          end

          // Leave manual mode through a fresh start
          default: state <= IDLE;
        endcase
    end

endmodule
