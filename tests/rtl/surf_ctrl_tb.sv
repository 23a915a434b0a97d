// surf_ctrl against a behavioural detector
`timescale 1ps / 1ps

module surf_ctrl_tb;

  parameter int CELL_UNITS = 24;

  localparam int HOP_UP = 29;
  localparam int HOP_DOWN = 2;
  localparam int SEARCH_UNITS = 4;
  localparam int RUN_LIMIT = 16;
  localparam int TRIM_K = 256;
  localparam logic [2:0] SEARCH = 3'd1;
  localparam logic [2:0] ACQUIRE = 3'd2;
  localparam logic [2:0] TRACK = 3'd3;

  logic clk = 1'b0;
  logic rst_n_async;
  logic late = 1'b0;
  logic [2:0] reg_addr = 3'd0;
  logic [7:0] reg_wdata = 8'd0;
  logic reg_write = 1'b0;
  logic [2:0] coarse;
  logic [4:0] fine;
  logic locked, lock_lost, out_of_range;
  logic [7:0] reg_rdata;

  surf_ctrl #(.CELL_UNITS(CELL_UNITS)) dut (.*);

  always #1000 clk = !clk;

  // Detector model
  // The null is the first code in load units that reads early. A square wave can replace it. From
  // alias_units past the null D exceeds half a period, and the decisions are noise.
  int null_units = 0;
  int square_half = 0;
  int alias_units = 0;
  int alias_seed = 7;
  int detector_count = 0;
  int acquire_decisions = 0;
  int searches = 0;
  logic [2:0] last_state = 3'd0;
  int passed = 0;
  int failed = 0;

  function automatic int units(input int band, input int fine_code);
    return band * CELL_UNITS + fine_code;
  endfunction

  function automatic int code_units();
    return units(coarse, fine);
  endfunction

  always @(negedge clk) begin
    detector_count++;
    if (square_half > 0) late <= (detector_count / square_half) % 2 == 0;
    else if (alias_units > 0 && code_units() >= null_units + alias_units) late <= $random(alias_seed) % 2 != 0;
    else late <= code_units() < null_units;
  end

  always @(posedge clk) begin
    if (dut.state == ACQUIRE) acquire_decisions++;
    if (dut.state == SEARCH && last_state != SEARCH) searches++;
    last_state = dut.state;
  end

  // Code monitor
  // Every search move is checked as it happens. Every code change is logged as coarse * 32 + fine.
  logic [2:0] seen_state = 3'd0;
  int seen_code = 0;
  int search_moves = 0;
  int search_bad_moves = 0;
  int search_hops = 0;
  int search_start_units = -1;
  int search_max_units = -1;
  int search_last_code = 0;
  int max_units = -1;
  int code_log[$];

  function automatic bit search_move_ok(input int from_code, input int to_code);
    int from_band, from_fine, to_band, to_fine, step;
    from_band = from_code / 32;
    from_fine = from_code % 32;
    to_band = to_code / 32;
    to_fine = to_code % 32;
    step = units(to_band, to_fine) - units(from_band, from_fine);
    if (step < 1 || step > SEARCH_UNITS) return 1'b0;
    if (to_band == from_band + 1)
      return from_fine + SEARCH_UNITS > HOP_UP && to_fine == from_fine + SEARCH_UNITS - CELL_UNITS;
    return to_band == from_band && (from_fine + SEARCH_UNITS <= HOP_UP || from_band == 7);
  endfunction

  always @(posedge clk) begin
    #1;
    if (dut.state == SEARCH) begin
      if (seen_state != SEARCH) search_start_units = code_units();
      else if (32 * coarse + fine != seen_code) begin
        search_moves++;
        if (coarse != seen_code / 32) search_hops++;
        if (!search_move_ok(seen_code, 32 * coarse + fine)) search_bad_moves++;
      end
      if (code_units() > search_max_units) search_max_units = code_units();
      search_last_code = 32 * coarse + fine;
    end
    if (code_units() > max_units) max_units = code_units();
    if (32 * coarse + fine != seen_code) code_log.push_back(32 * coarse + fine);
    seen_state = dut.state;
    seen_code = 32 * coarse + fine;
  end

  function automatic void clear_monitor();
    search_moves = 0;
    search_bad_moves = 0;
    search_hops = 0;
    search_start_units = -1;
    search_max_units = -1;
    search_last_code = 0;
    max_units = code_units();
    code_log.delete();
  endfunction

  // Whether the log holds a code
  function automatic bit logged(input int code);
    foreach (code_log[i]) if (code_log[i] == code) return 1'b1;
    return 1'b0;
  endfunction

  // Count band changes in the log and find the first one
  function automatic int log_hops();
    int hops;
    hops = 0;
    for (int i = 1; i < code_log.size(); i++) hops += code_log[i] / 32 != code_log[i-1] / 32;
    return hops;
  endfunction

  function automatic int first_hop();
    for (int i = 1; i < code_log.size(); i++)
      if (code_log[i] / 32 != code_log[i-1] / 32) return i;
    return -1;
  endfunction

  function automatic string code_text(input int code);
    return $sformatf("(%0d, %0d)", code / 32, code % 32);
  endfunction

  // Bench steps
  task automatic reset_dut();
    rst_n_async = 1'b1;
    square_half = 0;
    alias_units = 0;
    #10 rst_n_async = 1'b0;
    repeat (2) @(posedge clk);
    clear_monitor();
    #10 rst_n_async = 1'b1;

    // Wait out the reset synchroniser before any register write
    repeat (2) @(posedge clk);
    #1;
  endtask

  task automatic write_reg(input logic [2:0] addr, input logic [7:0] data);
    @(negedge clk);
    reg_addr = addr;
    reg_wdata = data;
    reg_write = 1'b1;
    @(negedge clk);
    reg_write = 1'b0;
  endtask

  task automatic read_reg(input logic [2:0] addr, output logic [7:0] data);
    @(negedge clk);
    reg_addr = addr;
    #1 data = reg_rdata;
  endtask

  task automatic wait_lock_or_range(input int limit, output int cycles);
    cycles = 0;
    while (!locked && !out_of_range && cycles < limit) begin
      @(posedge clk);
      cycles++;
    end
    #1;
  endtask

  task automatic run_cycles(input int count);
    repeat (count) @(posedge clk);
    #1;
  endtask

  // Move the null and wait for the loss, keeping the code held when it was flagged
  task automatic push_to_loss(input int new_null, output int held, output int cycles);
    null_units = new_null;
    held = 32 * coarse + fine;
    cycles = 0;
    while (!lock_lost && cycles < (RUN_LIMIT + 3) * TRIM_K) begin
      held = 32 * coarse + fine;
      @(posedge clk);
      cycles++;
    end
    #1;
  endtask

  // The relock's first code, one band below the code held at the loss, or all loads off from band 0
  function automatic bit relock_start(input int held);
    if (held / 32 == 0) return code_units() == 0;
    return coarse == held / 32 - 1 && fine == held % 32;
  endfunction

  task automatic report(input string name, input bit ok, input string detail);
    if (ok) passed++;
    else failed++;
    $display("%-22s %s  %s", name, ok ? "pass" : "FAIL", detail);
  endtask

  function automatic bit near_null();
    int error;
    error = code_units() - null_units;
    return error >= -1 && error <= 1;
  endfunction

  // Cold start at a null, then lock within one step
  task automatic cold_start(input int band, input int fine_code);
    int cycles;
    string name;
    reset_dut();
    null_units = units(band, fine_code);
    wait_lock_or_range(600, cycles);
    name = $sformatf("cold_start_%0d_%0d", band, fine_code);
    report(name, locked && !out_of_range && near_null(),
           $sformatf("code (%0d, %0d) after %0d cycles", coarse, fine, cycles));
  endtask

  // Warm start from PRESET and count the decisions to lock
  task automatic warm_start(input string name, input int band, input int fine_code, input int offset,
                            input int max_decisions);
    int cycles;
    int preset_band, preset_fine, target;
    reset_dut();
    null_units = units(band, fine_code);
    target = null_units + offset;
    preset_band = band;
    preset_fine = target - units(band, 0);
    write_reg(3'd1, {3'(preset_band), 5'(preset_fine)});
    write_reg(3'd0, 8'b0000_1101);
    acquire_decisions = 0;
    wait_lock_or_range(400, cycles);
    report(name, locked && near_null() && acquire_decisions <= max_decisions,
           $sformatf("code (%0d, %0d), decisions_to_lock %0d", coarse, fine, acquire_decisions));
  endtask

  // Cold search with every move checked, ending at the first position at or past the null
  task automatic search_steps(input int band, input int fine_code, input bit expect_range);
    int cycles;
    string name;
    bit ended;
    reset_dut();
    null_units = units(band, fine_code);
    wait_lock_or_range(800, cycles);
    ended = expect_range ? out_of_range && !locked : locked && !out_of_range && near_null();
    name = $sformatf("search_steps_%0d_%0d", band, fine_code);
    report(name, ended && search_start_units == 0 && search_bad_moves == 0 && search_hops == search_last_code / 32 &&
                 search_max_units >= null_units && search_max_units < null_units + SEARCH_UNITS,
           $sformatf("%0d moves, %0d bad, %0d hops, from %0d to %0d units, code (%0d, %0d)", search_moves,
                     search_bad_moves, search_hops, search_start_units, search_max_units, coarse, fine));
  endtask

  // Warm start next to a seam and check the hop and the step after it
  task automatic seam_acquire(input string name, input int band, input int fine_code, input int null_code,
                              input int hop_code, input int next_code);
    int cycles, hop, hops;
    reset_dut();
    null_units = units(null_code / 32, null_code % 32);
    write_reg(3'd1, {3'(band), 5'(fine_code)});
    write_reg(3'd0, 8'b0000_1101);

    // Start the log once PRESET is loaded, a cycle after the write
    run_cycles(1);
    #10;
    clear_monitor();
    code_log.push_back(32 * coarse + fine);
    wait_lock_or_range(400, cycles);
    hops = log_hops();
    hop = first_hop();
    report(name, locked && near_null() && hops == 1 && hop > 0 && hop + 1 < code_log.size() &&
                 code_log[hop] == hop_code && code_log[hop+1] == next_code,
           $sformatf("%0d hops, %s to %s then %s, locked at (%0d, %0d)", hops,
                     code_text(hop > 0 ? code_log[hop-1] : 0), code_text(hop > 0 ? code_log[hop] : 0),
                     code_text(hop > 0 && hop + 1 < code_log.size() ? code_log[hop+1] : 0), coarse, fine));
  endtask

  // Lock next to a seam, move the null one unit across it and let the trim hop once
  task automatic seam_trim(input string name, input int preset_band, input int preset_fine, input int lock_units,
                           input int move, input int hop_code, input int next_code);
    int cycles, hop, hops;
    bit ok;
    reset_dut();
    null_units = lock_units;
    write_reg(3'd1, {3'(preset_band), 5'(preset_fine)});
    write_reg(3'd0, 8'b0000_1101);
    wait_lock_or_range(400, cycles);
    ok = locked;
    #10;
    clear_monitor();
    code_log.push_back(32 * coarse + fine);
    null_units = lock_units + move;
    run_cycles(4000);
    hops = log_hops();
    hop = first_hop();
    ok = ok && locked && !lock_lost && near_null() && hops == 1 && hop > 0 && hop + 1 < code_log.size();
    report(name, ok && code_log[hop] == hop_code && code_log[hop+1] == next_code,
           $sformatf("%0d hops in %0d steps, %s to %s then %s", hops, code_log.size() - 1,
                     code_text(hop > 0 ? code_log[hop-1] : 0), code_text(hop > 0 ? code_log[hop] : 0),
                     code_text(hop > 0 && hop + 1 < code_log.size() ? code_log[hop+1] : 0)));
  endtask

  int cycles;
  int held;
  logic [7:0] value;
  bit ok;
  string detail;

  initial begin
    $display("surf_ctrl bench, CELL_UNITS = %0d, hops from fine %0d up and %0d down, search in %0d-unit steps",
             CELL_UNITS, HOP_UP, HOP_DOWN, SEARCH_UNITS);

    // Cold starts across the range
    cold_start(2, 16);
    cold_start(0, 9);
    cold_start(4, 5);
    cold_start(6, 22);
    cold_start(7, 20);

    // Warm starts four steps off, from each side
    warm_start("warm_start_below", 2, 16, -4, 16);
    warm_start("warm_start_above", 2, 16, 4, 18);

    // Acquisition hops down a band instead of stopping at fine 0
    reset_dut();
    null_units = units(2, 14);
    write_reg(3'd1, {3'd3, 5'd8});
    write_reg(3'd0, 8'b0000_1101);
    wait_lock_or_range(400, cycles);
    report("acquire_band_hop", locked && near_null(),
           $sformatf("code (%0d, %0d) after %0d cycles", coarse, fine, cycles));

    // Null past band 7 fine 31
    reset_dut();
    null_units = units(7, 31) + 6;
    wait_lock_or_range(600, cycles);
    run_cycles(4);
    report("range_high", out_of_range && !locked && coarse == 3'd7 && fine == 5'd31,
           $sformatf("code (%0d, %0d) after %0d cycles", coarse, fine, cycles));

    // Null below band 0 fine 0
    reset_dut();
    null_units = -4;
    wait_lock_or_range(600, cycles);
    run_cycles(4);
    report("range_low", out_of_range && !locked && coarse == 3'd0 && fine == 5'd0,
           $sformatf("code (%0d, %0d) after %0d cycles", coarse, fine, cycles));

    // Null within two steps of the low rail
    reset_dut();
    null_units = 1;
    wait_lock_or_range(600, cycles);
    report("range_near_rail", out_of_range && !locked,
           $sformatf("code (%0d, %0d) after %0d cycles", coarse, fine, cycles));

    // Retry clears the flag once the null is back in range
    null_units = units(3, 10);
    cycles = 0;
    while (!locked && cycles < 5000) begin
      @(posedge clk);
      cycles++;
    end
    #1;
    report("range_retry", locked && !out_of_range && near_null(),
           $sformatf("code (%0d, %0d) locked %0d cycles later", coarse, fine, cycles));

    // Detector that never settles runs out of steps twice and sets the flag
    reset_dut();
    searches = 0;
    detector_count = 0;
    square_half = 40;
    cycles = 0;
    while (!out_of_range && cycles < 2000) begin
      @(posedge clk);
      cycles++;
    end
    #1;
    report("no_convergence", out_of_range && !locked && searches == 2,
           $sformatf("flag after %0d cycles and %0d searches", cycles, searches));
    square_half = 0;

    // Slow drift across a band hop keeps lock
    reset_dut();
    null_units = units(2, 24);
    wait_lock_or_range(600, cycles);
    ok = locked;
    for (int step = 0; step < 10; step++) begin
      null_units++;
      run_cycles(2000);
      if (!locked || lock_lost || !near_null()) ok = 1'b0;
    end
    report("drift_band_hop", ok && coarse == 3'd3,
           $sformatf("code (%0d, %0d), null %0d units", coarse, fine, null_units));

    // Drift out of an end band hops like any other band
    reset_dut();
    null_units = units(0, 24);
    wait_lock_or_range(600, cycles);
    ok = locked;
    for (int step = 0; step < 10; step++) begin
      null_units++;
      run_cycles(2000);
      if (!locked || lock_lost || out_of_range || !near_null()) ok = 1'b0;
    end
    report("drift_up_from_band_0", ok && coarse == 3'd1,
           $sformatf("code (%0d, %0d), null %0d units", coarse, fine, null_units));

    reset_dut();
    null_units = units(7, 8);
    wait_lock_or_range(600, cycles);
    ok = locked;
    for (int step = 0; step < 10; step++) begin
      null_units--;
      run_cycles(2000);
      if (!locked || lock_lost || out_of_range || !near_null()) ok = 1'b0;
    end
    report("drift_down_from_band_7", ok && coarse == 3'd6,
           $sformatf("code (%0d, %0d), null %0d units", coarse, fine, null_units));

    // K from reset is 256 (TRIM 8)
    reset_dut();
    null_units = units(3, 10);
    read_reg(3'd2, value);
    ok = value == 8'd8;
    wait_lock_or_range(600, cycles);
    run_cycles(3000);
    cycles = 0;
    value = {coarse, fine};
    while ({coarse, fine} == value && cycles < 2000) begin
      @(posedge clk);
      cycles++;
    end
    value = {coarse, fine};
    cycles = 0;
    while ({coarse, fine} == value && cycles < 2000) begin
      @(posedge clk);
      cycles++;
    end
    report("trim_k_reset", ok && cycles >= 254 && cycles <= 258, $sformatf("%0d cycles between steps", cycles));

    // Trim step rate follows K
    reset_dut();
    null_units = units(3, 10);
    wait_lock_or_range(600, cycles);
    write_reg(3'd2, 8'd9);
    run_cycles(3000);
    cycles = 0;
    value = {coarse, fine};
    while ({coarse, fine} == value && cycles < 2000) begin
      @(posedge clk);
      cycles++;
    end
    value = {coarse, fine};
    cycles = 0;
    while ({coarse, fine} == value && cycles < 2000) begin
      @(posedge clk);
      cycles++;
    end
    report("trim_k_512", cycles >= 510 && cycles <= 514, $sformatf("%0d cycles between steps", cycles));

    // A move of the null by RUN_LIMIT units is tracked without a loss
    reset_dut();
    null_units = units(2, 16);
    wait_lock_or_range(600, cycles);
    searches = 0;
    null_units = units(2, 16) + RUN_LIMIT;
    run_cycles((RUN_LIMIT + 4) * TRIM_K);
    report("track_run_limit", locked && !lock_lost && near_null() && searches == 0,
           $sformatf("code (%0d, %0d) for a null at %0d units", coarse, fine, null_units));

    // A move past RUN_LIMIT loses lock after RUN_LIMIT fine steps, and the relock starts one band below. The run
    // from the lock at (2, 15) crosses one seam, whose hop adds a unit, so the loss is flagged RUN_LIMIT + 1 units up.
    reset_dut();
    null_units = units(2, 16);
    wait_lock_or_range(600, cycles);
    value = {coarse, fine};
    push_to_loss(units(2, 16) + RUN_LIMIT + 8, held, cycles);
    ok = value == {3'd2, 5'd15} && units(held / 32, held % 32) == units(2, 15) + RUN_LIMIT + 1 && lock_lost && !locked && dut.state == SEARCH &&
         relock_start(held);
    detail = $sformatf("lock at (%0d, %0d), loss at %s after %0d cycles, relock from (%0d, %0d)", value[7:5],
                       value[4:0], code_text(held), cycles, coarse, fine);
    searches = 0;
    wait_lock_or_range(600, cycles);
    ok = ok && locked && near_null() && !out_of_range && searches == 0 && dut.restarts == 2'd0;
    write_reg(3'd3, 8'b0000_0010);
    #1;
    report("forced_loss", ok && !lock_lost, $sformatf("%s, relocked at (%0d, %0d) %0d cycles later", detail, coarse,
                                                      fine, cycles));

    // A loss in band 0 relocks from all loads off
    reset_dut();
    null_units = 6;
    wait_lock_or_range(600, cycles);
    push_to_loss(6 + RUN_LIMIT + 8, held, cycles);
    ok = lock_lost && held / 32 == 0 && dut.state == SEARCH && code_units() == 0;
    wait_lock_or_range(600, cycles);
    report("relock_band_0", ok && locked && near_null(), $sformatf("loss at %s, relocked at (%0d, %0d)",
                                                                   code_text(held), coarse, fine));

    // A relock whose first position reads early searches again from all loads off, without counting a failure
    reset_dut();
    null_units = units(4, 16);
    wait_lock_or_range(800, cycles);
    push_to_loss(units(4, 16) - RUN_LIMIT - CELL_UNITS - 20, held, cycles);
    ok = lock_lost && dut.state == SEARCH && relock_start(held);
    clear_monitor();
    wait_lock_or_range(800, cycles);
    report("relock_start_early", ok && code_log.size() > 0 && code_log[0] == 0 && locked && near_null() &&
           !out_of_range && dut.restarts == 2'd0,
           $sformatf("loss at %s, then %s, relocked at (%0d, %0d)", code_text(held),
                     code_text(code_log.size() > 0 ? code_log[0] : -1), coarse, fine));

    // After a loss, a failed relock falls back to the cold search, and only that search's failure sets out_of_range
    reset_dut();
    null_units = units(2, 16);
    wait_lock_or_range(600, cycles);
    push_to_loss(units(2, 16) + RUN_LIMIT + 8, held, cycles);
    ok = lock_lost && relock_start(held);
    searches = 0;
    detector_count = 0;
    square_half = 40;
    clear_monitor();
    cycles = 0;
    while (!out_of_range && cycles < 3000) begin
      @(posedge clk);
      cycles++;
    end
    #1;
    report("relock_then_cold", ok && out_of_range && !locked && searches == 1 && logged(0),
           $sformatf("flag after %0d cycles and %0d cold search after the relock", cycles, searches));
    square_half = 0;

    // A relock that climbs to the top rail falls back to the cold search, which alone sets out_of_range
    reset_dut();
    null_units = units(6, 16);
    wait_lock_or_range(800, cycles);
    push_to_loss(units(7, 31) + 10, held, cycles);
    ok = lock_lost && relock_start(held);
    searches = 0;
    clear_monitor();
    cycles = 0;
    while (!out_of_range && cycles < 3000) begin
      @(posedge clk);
      cycles++;
    end
    #1;
    report("relock_top_rail", ok && out_of_range && searches == 1 && logged(0) && coarse == 3'd7 && fine == 5'd31,
           $sformatf("loss at %s, flag after %0d cycles and %0d cold search", code_text(held), cycles, searches));

    // Search from all loads off, one null mid-range and one at the top rail
    search_steps(3, 10, 1'b0);
    search_steps(7, 30, 1'b1);

    // Hop seams, acquisition and trim, up and down
    seam_acquire("seam_up_acquire", 2, HOP_UP - 1, 32 * 3 + HOP_UP + 1 - CELL_UNITS, 32 * 3 + HOP_UP + 1 - CELL_UNITS,
                 32 * 3 + HOP_UP - CELL_UNITS);
    seam_acquire("seam_down_acquire", 3, HOP_DOWN + 1, 32 * 3 + HOP_DOWN, 32 * 2 + HOP_DOWN - 1 + CELL_UNITS,
                 32 * 2 + HOP_DOWN + CELL_UNITS);
    seam_trim("seam_up_trim", 2, HOP_UP - 4, units(2, HOP_UP), 1, 32 * 3 + HOP_UP + 1 - CELL_UNITS,
              32 * 3 + HOP_UP - CELL_UNITS);
    seam_trim("seam_down_trim", 3, HOP_DOWN + 5, units(3, HOP_DOWN + 1), -1, 32 * 2 + HOP_DOWN - 1 + CELL_UNITS,
              32 * 2 + HOP_DOWN + CELL_UNITS);

    // Cold start at ss and 4 GHz, where seven units past the null the stage drops edges
    reset_dut();
    null_units = 22;
    alias_units = 7;
    wait_lock_or_range(600, cycles);
    report("cold_start_ss_4ghz", locked && near_null() && coarse == 3'd0 && max_units < null_units + SEARCH_UNITS,
           $sformatf("code (%0d, %0d) after %0d cycles, largest code visited %0d units", coarse, fine, cycles,
                     max_units));
    alias_units = 0;

    // Registers
    write_reg(3'd2, 8'd3);
    read_reg(3'd2, value);
    ok = value == 8'd7;
    write_reg(3'd2, 8'd12);
    read_reg(3'd2, value);
    ok = ok && value == 8'd10;
    read_reg(3'd3, value);
    ok = ok && value == {1'b0, TRACK, 4'b0001};
    read_reg(3'd4, value);
    ok = ok && value == {coarse, fine};
    write_reg(3'd1, {3'd5, 5'd30});
    write_reg(3'd0, 8'b0000_0011);
    run_cycles(2);
    ok = ok && coarse == 3'd5 && fine == 5'd30 && !locked;
    read_reg(3'd0, value);
    ok = ok && value == 8'b0000_0011;
    report("registers_manual", ok, $sformatf("codes (%0d, %0d) in manual", coarse, fine));

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "surf_ctrl bench failed");
    $finish;
  end

endmodule
