`timescale 1ns/1ps

module logic_testbench;
  parameter real F_TT = 38.873e6;
  parameter real REF_PERIOD = 40.0;
  parameter real CODE_DELAY = 200.0;
  parameter real SEARCH_LIMIT = 40e3;
  parameter real RESOLUTION = 0.0064;
  // trimcal's settle in reference cycles and its divider of the oscillator
  parameter int SETTLE = 32;
  parameter int DIVIDE = 16;
  // the gate netlist takes cal to its outputs through about four cells of 1 ns
  parameter real RESET_DELAY = 10.0;

  logic refclk = 1'b0;
  logic cal;
  logic osc_clk = 1'b0;
  logic rail_good = 1'b1;
  logic pd = 1'b0;
  logic osc_en, cal_done;
  logic [2:0] code;

  bit refclk_running = 1'b0;
  bit osc_free_running = 1'b0;
  bit stalled = 1'b0;
  bit flat = 1'b0;
  bit reset_seen = 1'b0;
  real offset = 1.0;
  real frequency = F_TT;
  real longest = 0.0;
  int failures = 0;
  int unknown_outputs = 0;

  trimcal dut (
    .refclk(refclk), .cal(cal), .osc_clk(osc_clk), .rail_good(rail_good), .pd(pd),
    .osc_en(osc_en), .code(code), .cal_done(cal_done)
  );

  // power-up as in the circuit: cal low from time zero with no edge, the reference clock running,
  // and an oscillator that runs only while its osc_en is high
  logic power_cal = 1'b0;
  logic power_ref = 1'b0;
  logic power_osc = 1'b0;
  logic power_en, power_done;
  logic [2:0] power_code;
  bit power_checked = 1'b0;

  trimcal power (
    .refclk(power_ref), .cal(power_cal), .osc_clk(power_osc), .rail_good(1'b1), .pd(1'b0),
    .osc_en(power_en), .code(power_code), .cal_done(power_done)
  );

  always #(REF_PERIOD / 2) power_ref = ~power_ref;

  always begin
    if (power_en !== 1'b1) begin
      power_osc = 1'b0;
      @(power_en);
    end else #(0.5e9 / (F_TT * ratio(power_code))) power_osc = ~power_osc;
  end

  initial begin
    #1000 power_cal = 1'b1;
    while (power_done !== 1'b1 && $realtime < 1000 + SEARCH_LIMIT) #10;
    $display("power-up with cal low: code %b in %0.2f us", power_code, ($realtime - 1000) / 1e3);
    check(power_done === 1'b1 && power_en === 1'b0 && power_code === 3'b100,
          $sformatf("power-up with cal low: cal_done %b, osc_en %b, code %b, expected 100",
                    power_done, power_en, power_code));
    power_checked = 1'b1;
  end

  // oscillator at each code over code 100, tt: codes 100 and 101 are the tosc bench's 38.873 and
  // 40.948 MHz, the other steps are estimates
  function automatic real ratio(input logic [2:0] value);
    case (value)
      3'd0: return 0.834;
      3'd1: return 0.873;
      3'd2: return 0.914;
      3'd3: return 0.957;
      3'd4: return 1.000;
      3'd5: return 1.053;
      3'd6: return 1.104;
      default: return 1.164;
    endcase
  endfunction

  function automatic real model_frequency(input logic [2:0] value);
    return F_TT * offset * (flat ? 1.0 : ratio(value));
  endfunction

  // reference clock
  always begin
    #(REF_PERIOD / 2);
    if (refclk_running) refclk = ~refclk;
  end

  // oscillator model
  always @(code, offset, flat) frequency <= #CODE_DELAY model_frequency(code);

  always begin
    if (stalled) @(stalled);
    else if (osc_en !== 1'b1 && !osc_free_running) begin
      osc_clk = 1'b0;
      @(osc_en, osc_free_running);
    end else begin
      #(0.5e9 / frequency);
      if (!stalled && (osc_en === 1'b1 || osc_free_running)) osc_clk = ~osc_clk;
    end
  end

  // outputs known after the first reset
  always #50 if (reset_seen) unknown_outputs += count_unknown();

  function automatic int count_unknown();
    return int'($isunknown(osc_en)) + int'($isunknown(code[2])) + int'($isunknown(code[1]))
      + int'($isunknown(code[0])) + int'($isunknown(cal_done));
  endfunction

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      failures++;
      $display("FAIL at %0.3f us: %s", $realtime / 1e3, what);
    end
  endtask

  task automatic check_reset(input string what);
    unknown_outputs += count_unknown();
    check(osc_en === 1'b0 && code === 3'b100 && cal_done === 1'b0,
          $sformatf("%s: osc_en %b, code %b, cal_done %b after reset", what, osc_en, code, cal_done));
  endtask

  function automatic int nearest();
    int best = 0;
    for (int value = 1; value < 8; value++)
      if ($abs(model_frequency(value) - F_TT) < $abs(model_frequency(best) - F_TT)) best = value;
    return best;
  endfunction

  // nearest code, or a neighbour when the tt frequency lies within one count of their midpoint
  function automatic bit acceptable(input logic [2:0] found);
    int best = nearest();
    real middle;
    if ($isunknown(found)) return 1'b0;
    if (found == best) return 1'b1;
    if (found != best + 1 && found + 1 != best) return 1'b0;
    middle = (model_frequency(found) + model_frequency(best)) / 2.0;
    return $abs(middle - F_TT) <= RESOLUTION * F_TT;
  endfunction

  task automatic start_search();
    cal = 1'b0;
    #(3 * REF_PERIOD + 7.3);
    cal = 1'b1;
  endtask

  task automatic wait_done(input realtime limit, output realtime elapsed);
    realtime start;
    start = $realtime;
    while (cal_done !== 1'b1 && $realtime - start < limit + 1e3) #10;
    elapsed = $realtime - start;
  endtask

  task automatic check_hold(input string what, input logic [2:0] found);
    repeat (50) begin
      #100;
      check(code === found && cal_done === 1'b1 && osc_en === 1'b0,
            $sformatf("%s: code %b, cal_done %b, osc_en %b while cal stays high", what, code, cal_done, osc_en));
    end
  endtask

  task automatic check_result(input string what, input realtime elapsed, input realtime limit,
                              input logic [2:0] expected, input bit exact);
    logic [2:0] found;
    found = code;
    if (elapsed > longest) longest = elapsed;
    $display("%s: code %b in %0.2f us", what, found, elapsed / 1e3);
    check(cal_done === 1'b1 && elapsed <= limit,
          $sformatf("%s: cal_done %b after %0.2f us", what, cal_done, elapsed / 1e3));
    if (exact)
      check(found === expected, $sformatf("%s: code %b, expected %b", what, found, expected));
    else
      check(acceptable(found), $sformatf("%s: code %b, nearest %03b", what, found, nearest()));
    #200;
    check(osc_en === 1'b0, $sformatf("%s: osc_en %b after cal_done", what, osc_en));
    check_hold(what, found);
  endtask

  task automatic finish_search(input string what);
    realtime elapsed;
    wait_done(SEARCH_LIMIT, elapsed);
    check_result(what, elapsed, SEARCH_LIMIT, 3'b000, 1'b0);
  endtask

  // the ports show neither the count window nor its divided periods, so both are followed on the
  // clocks: a count starts at the first divided edge after a settle of SETTLE reference cycles
  task automatic wait_count(input int periods);
    repeat (SETTLE) @(posedge refclk);
    repeat (DIVIDE * (periods + 1)) @(posedge osc_clk);
  endtask

  task automatic wait_first_count(input int periods);
    wait (osc_en === 1'b1);
    wait_count(periods);
  endtask

  // a window measured again settles from the divided edge that closes it
  task automatic wait_repeated_count(input int periods);
    repeat (DIVIDE) @(posedge osc_clk);
    wait_count(periods);
  endtask

  task automatic check_quiet(input string what, input realtime span, input logic [2:0] held);
    repeat (int'(span / 500.0)) begin
      #500;
      check(cal_done === 1'b0, $sformatf("%s: cal_done %b", what, cal_done));
      check(held === 3'bxxx || code === held, $sformatf("%s: code %b, held %b", what, code, held));
      check(count_unknown() == 0, $sformatf("%s: unknown output", what));
    end
  endtask

  task automatic search_at(input real percent);
    realtime elapsed;
    string what;
    what = $sformatf("offset %+0.1f%%", percent);
    offset = 1.0 + percent / 100.0;
    start_search();
    #1000;
    check(osc_en === 1'b1 && code === 3'b100,
          $sformatf("%s: osc_en %b, code %b at the start", what, osc_en, code));
    wait_done(SEARCH_LIMIT, elapsed);
    check_result(what, elapsed + 1000, SEARCH_LIMIT, 3'b000, 1'b0);
  endtask

  // a search interrupted by pd ends on the code of an uninterrupted one
  task automatic interrupted_at(input real percent, input realtime delay, input realtime width);
    realtime elapsed;
    logic [2:0] expected;
    string what;
    what = $sformatf("offset %+0.1f%%, pd %0.1f us after cal for %0.2f us", percent, delay / 1e3, width / 1e3);
    offset = 1.0 + percent / 100.0;
    start_search();
    wait_done(SEARCH_LIMIT, elapsed);
    expected = code;
    start_search();
    #(delay) pd = 1'b1;
    #(3 * REF_PERIOD + 10);
    check(osc_en === 1'b0 && code === 3'b100 && cal_done === 1'b0,
          $sformatf("%s: osc_en %b, code %b, cal_done %b in power-down", what, osc_en, code, cal_done));
    #(width - 3 * REF_PERIOD - 10) pd = 1'b0;
    wait_done(SEARCH_LIMIT, elapsed);
    check_result(what, elapsed, SEARCH_LIMIT, expected, 1'b1);
  endtask

  realtime elapsed;
  realtime mark;

  initial begin
    // reset with neither clock running, then with both
    #1 cal = 1'b0;
    #(RESET_DELAY) reset_seen = 1'b1;
    check_reset("reset without clocks");
    #500 check_reset("reset without clocks, 500 ns on");
    refclk_running = 1'b1;
    osc_free_running = 1'b1;
    #2000 check_reset("reset with both clocks running");
    osc_free_running = 1'b0;
    #200;

    // start offsets
    search_at(-20.0);
    search_at(-15.0);
    search_at(-10.0);
    search_at(-5.0);
    search_at(-2.0);
    search_at(0.0);
    search_at(2.0);
    search_at(5.0);
    search_at(10.0);
    search_at(15.0);
    search_at(20.0);

    // the tt frequency midway between two codes
    search_at(-2.6);
    search_at(2.2);

    // slowest and fastest oscillator at every code
    flat = 1'b1;
    offset = 30e6 / F_TT;
    start_search();
    wait_done(SEARCH_LIMIT, elapsed);
    check_result("30 MHz at every code", elapsed, SEARCH_LIMIT, 3'b111, 1'b1);
    offset = 52e6 / F_TT;
    start_search();
    wait_done(SEARCH_LIMIT, elapsed);
    check_result("52 MHz at every code", elapsed, SEARCH_LIMIT, 3'b000, 1'b1);
    flat = 1'b0;

    // oscillator stalled from the start
    offset = 1.10;
    stalled = 1'b1;
    start_search();
    check_quiet("stalled from the start", 100e3, 3'b100);
    stalled = 1'b0;
    finish_search("stalled from the start, then running");

    // oscillator stalling inside a count
    offset = 0.90;
    start_search();
    wait_first_count(8);
    stalled = 1'b1;
    check_quiet("stalled inside a count", 20e3, 3'bxxx);
    stalled = 1'b0;
    finish_search("stalled inside a count, then running");

    // rail good 10 us late
    offset = 0.95;
    rail_good = 1'b0;
    start_search();
    mark = $realtime;
    while ($realtime - mark < 10e3) begin
      #10;
      check(code === 3'b100 && cal_done === 1'b0,
            $sformatf("late rail good: code %b, cal_done %b before the rail is good", code, cal_done));
      check(osc_en === 1'b0, "late rail good: oscillator running before the rail is good");
    end
    rail_good = 1'b1;
    finish_search("late rail good");

    // power-down inside the first count, the second count and a settle
    interrupted_at(-12.0, 3.0e3, 1.0e3);
    interrupted_at(0.0, 3.0e3, 0.2e3);
    interrupted_at(7.0, 9.5e3, 2.0e3);
    interrupted_at(17.0, 8.0e3, 5.0e3);

    // power-down once the search is done keeps the code
    offset = 0.92;
    start_search();
    wait_done(SEARCH_LIMIT, elapsed);
    mark = $realtime;
    pd = 1'b1;
    check_hold("power-down after the search", code);
    pd = 1'b0;
    check_hold("wake-up after the search", code);

    // rail good dropping inside the search
    offset = 1.05;
    start_search();
    #12e3 rail_good = 1'b0;
    #150 check(code === 3'b100 && cal_done === 1'b0,
               $sformatf("rail drop: code %b, cal_done %b, no restart from 100", code, cal_done));
    #350 rail_good = 1'b1;
    finish_search("rail good dropping for 500 ns");

    // reference clock stopping for 3 cycles inside a count, then for 20 us
    offset = 1.15;
    start_search();
    wait_first_count(5);
    #13 refclk_running = 1'b0;
    #(3 * REF_PERIOD) refclk_running = 1'b1;
    wait_repeated_count(10);
    #13 refclk_running = 1'b0;
    check_quiet("reference clock stopped", 20e3, 3'bxxx);
    refclk_running = 1'b1;
    finish_search("reference clock stopped twice");

    // cal low inside a search, with the reference clock running and stopped
    offset = 0.85;
    start_search();
    #12.3e3 cal = 1'b0;
    #(RESET_DELAY) check_reset("cal low inside a search");
    #500 check_reset("cal low inside a search, 500 ns on");
    cal = 1'b1;
    #1000 check(code === 3'b100 && osc_en === 1'b1,
                $sformatf("new search: code %b, osc_en %b", code, osc_en));
    #11.3e3 refclk_running = 1'b0;
    #5 cal = 1'b0;
    #(RESET_DELAY) check_reset("cal low inside a search, reference clock stopped");
    #2000 check_reset("cal low inside a search, reference clock stopped, 2 us on");
    refclk_running = 1'b1;
    #0.5 cal = 1'b1;
    #1000 check(code === 3'b100 && osc_en === 1'b1,
                $sformatf("new search: code %b, osc_en %b", code, osc_en));
    wait_done(SEARCH_LIMIT, elapsed);
    check_result("search after cal low", elapsed + 1000, SEARCH_LIMIT, 3'b000, 1'b0);

    // final reset
    wait (power_checked);
    cal = 1'b0;
    #(RESET_DELAY) check_reset("final reset");
    #1000 check_reset("final reset, 1 us on");

    $display("longest search: %0.2f us", longest / 1e3);
    $display("logic.failures = %0d", failures);
    $display("logic.unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
