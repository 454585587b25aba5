`timescale 1ns/1fs

module logic_tb;

  `include "curves.svh"

  localparam real F_BAND_LOW   = 24.00e9;
  localparam real F_BAND_HIGH  = 24.25e9;
  localparam real COUNT_ERROR  = 6.0e6;
  localparam real SETTLE_ERROR = 1.0e6;
  localparam real LOOP_TAU     = 1.0e-6;   // loop filter pulling VTUNE to 1.1 V under TUNE_HOLD
  localparam real VCO_START_NS = 10.0;
  localparam real SEARCH_NS    = 5.0e6;
  localparam real WATCHDOG_NS  = 1.0e9;
  localparam real PI           = 3.14159265358979;

  // DUT
  logic       CLK_REF = 1'b0, RST_N = 1'b0, CAL_START = 1'b0, EN_IN = 1'b1, RNG_IN = 1'b0, LO_DIV = 1'b0;
  logic [4:0] BAND;
  logic       EN, RNG, CAL_DONE, CAL_ERROR, TUNE_HOLD;

  sahwo_bandcal dut (.*);

  // CLK_REF WITH ITS TOLERANCE
  real clk_ppm = 0.0;

  always #(12.5 / (1.0 + clk_ppm * 1.0e-6)) CLK_REF = ~CLK_REF;

  // MODEL EQUATIONS
  real f_scale = 1.0, f_shift = 0.0;

  function automatic real interpolate(input real x, input int which, input int points);
    real xa, xb, ya, yb;
    int  i;
    if (which == 0) begin
      if (x <= fine_v[0]) return fine_c[0];
      if (x >= fine_v[points-1]) return fine_c[points-1];
    end else begin
      if (x <= coarse_v[0]) return coarse_c[0];
      if (x >= coarse_v[points-1]) return coarse_c[points-1];
    end
    for (i = 1; i < points; i++) begin
      xa = which == 0 ? fine_v[i-1] : coarse_v[i-1];
      xb = which == 0 ? fine_v[i]   : coarse_v[i];
      if (x <= xb) begin
        ya = which == 0 ? fine_c[i-1] : coarse_c[i-1];
        yb = which == 0 ? fine_c[i]   : coarse_c[i];
        return ya + (yb - ya) * (x - xa) / (xb - xa);
      end
    end
    return which == 0 ? fine_c[points-1] : coarse_c[points-1];
  endfunction

  function automatic real model_f(input real vtune, input real vcoarse);
    real c;
    c = c0 + interpolate(vtune, 0, fine_points) + interpolate(vcoarse, 1, coarse_points);
    return f_scale / (2.0 * PI * $sqrt(inductance * c)) + f_shift;
  endfunction

  function automatic real fine_f(input int code, input real vtune);
    return model_f(vtune, band_tap[code]);
  endfunction

  // VTUNE AND THE COARSE BUS
  real vtune_free = 0.6;
  real vtune_start = 0.6, vtune_target = 0.6, vtune_time = 0.0;
  real coarse_start = 0.6, coarse_time = 0.0;
  bit  wide_now = 1'b0;
  int  band_now = 16;

  function automatic real now_s();
    return $realtime * 1.0e-9;
  endfunction

  function automatic real vtune_at(input real t);
    return vtune_target + (vtune_start - vtune_target) * $exp(-(t - vtune_time) / LOOP_TAU);
  endfunction

  function automatic real coarse_at(input real t);
    if (wide_now) return vtune_at(t);
    return band_tap[band_now] + (coarse_start - band_tap[band_now]) * $exp(-(t - coarse_time) / bus_tau);
  endfunction

  function automatic real f_at(input real t);
    return model_f(vtune_at(t), coarse_at(t));
  endfunction

  real f_now = 24.0e9;

  always @(BAND or RNG or TUNE_HOLD or vtune_free) begin : bus
    real t;
    t = now_s();
    coarse_start = coarse_at(t);
    coarse_time  = t;
    vtune_start  = vtune_at(t);
    vtune_time   = t;
    vtune_target = TUNE_HOLD === 1'b1 ? 1.1 : vtune_free;
    wide_now     = RNG !== 1'b0;
    band_now     = $isunknown(BAND) ? 0 : int'(BAND);
    f_now        = f_at(t);
  end

  always #50 f_now = f_at(now_s());

  // VCO: LO_DIV AT f/64, SILENT WHILE EN IS LOW
  real next_edge;

  initial begin
    forever begin
      wait (EN === 1'b1);
      next_edge = $realtime + VCO_START_NS;
      while (EN === 1'b1) begin
        next_edge = next_edge + 32.0e9 / f_now;
        #(next_edge - $realtime);
        if (EN === 1'b1) LO_DIV = ~LO_DIV;
      end
    end
  end

  // GATE OPENINGS AGAINST THE BUS
  int gates = 0, gates_unsettled = 0, gates_unforced = 0, overflows = 0;
  real worst_offset = 0.0;

  always @(posedge dut.gate) begin : opening
    real offset;
    gates++;
    offset = f_at(now_s()) - model_f(1.1, band_tap[int'(BAND)]);
    if (offset < 0) offset = -offset;
    if (offset > worst_offset) worst_offset = offset;
    if (offset > SETTLE_ERROR) gates_unsettled++;
    if (EN !== 1'b1 || RNG !== 1'b0 || TUNE_HOLD !== 1'b1) gates_unforced++;
  end

  always @(posedge CLK_REF)
    if (dut.state == dut.DECIDE && dut.over_ref) overflows++;

  // SEARCH WHILE RUNNING
  int  held_faults = 0;
  logic searching = 1'b0;

  always @(posedge CLK_REF)
    if (searching && (EN !== 1'b1 || RNG !== 1'b0 || TUNE_HOLD !== 1'b1)) held_faults++;

  // DRIFT BEFORE THE RECOUNT
  real recount_drift = 0.0;

  always @(posedge dut.recount)
    if (recount_drift != 0.0) set_vco(f_scale, f_shift + recount_drift);

  // CHECK BOOKKEEPING
  int failures = 0, checks = 0;
  string corner_name;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) failures++;
    $display("%s %-9s %s", ok ? "pass" : "FAIL", corner_name, what);
  endtask

  // REFERENCE SEARCH ON THE MODEL
  function automatic int reference_code(input real threshold);
    int c, b;
    c = 0;
    for (b = 16; b >= 1; b = b / 2)
      if (fine_f(c + b - 1, 1.1) > threshold) c = c + b;
    return c;
  endfunction

  function automatic bit range_covered(input int code);
    return fine_f(code, 0.1) >= F_BAND_HIGH && fine_f(code, 1.1) <= F_BAND_LOW;
  endfunction

  function automatic bit code_accepted(input int code);
    return code >= reference_code(F_THRESHOLD + COUNT_ERROR) && code <= reference_code(F_THRESHOLD - COUNT_ERROR)
           && range_covered(code);
  endfunction

  // COUNTS OF ONE SEARCH
  string counts_seen;

  always @(posedge CLK_REF)
    if (dut.state == dut.DECIDE) counts_seen = $sformatf("%s %0d:%0d", counts_seen, dut.probe, dut.count_ref);

  // ONE SEARCH
  int search_gates;

  task automatic run_search();
    real started;
    gates = 0;
    overflows = 0;
    counts_seen = "";
    @(posedge CLK_REF);
    CAL_START = 1'b1;
    repeat (4) @(posedge CLK_REF);
    CAL_START = 1'b0;
    wait (TUNE_HOLD === 1'b1);
    searching = 1'b1;
    started = $realtime;
    while (TUNE_HOLD === 1'b1 && $realtime - started < SEARCH_NS) @(negedge CLK_REF);
    searching = 1'b0;
    repeat (2) @(posedge CLK_REF);
    search_gates = gates;
    $display("info  %-9s code:count%s", corner_name, counts_seen);
  endtask

  task automatic set_vco(input real scale, input real shift);
    f_scale = scale;
    f_shift = shift;
    f_now = f_at(now_s());
  endtask

  task automatic start_from(input logic en_in, input logic rng_in, input real vtune, input real ppm,
                            input string what);
    EN_IN = en_in; RNG_IN = rng_in; vtune_free = vtune; clk_ppm = ppm;
    #10000;
    run_search();
    check(CAL_DONE === 1'b1 && CAL_ERROR === 1'b0 && code_accepted(int'(BAND)),
          $sformatf("start with %s ends done on an accepted code (done %b, error %b, code %0d)",
                    what, CAL_DONE, CAL_ERROR, BAND));
  endtask

  // SCENARIOS OF ONE CORNER
  task automatic run_corner(input int corner);
    int  good_code, ref_low, ref_high, code;
    bit  follows, borderline;
    real mid_shift, drift_base;

    load_curves(corner);
    corner_name = corner_label(corner);
    gates_unsettled = 0;
    gates_unforced = 0;
    held_faults = 0;
    worst_offset = 0.0;
    set_vco(1.0, 0.0);
    ref_low  = reference_code(F_THRESHOLD + COUNT_ERROR);
    ref_high = reference_code(F_THRESHOLD - COUNT_ERROR);
    borderline = ref_low != ref_high;
    code = reference_code(F_THRESHOLD);
    mid_shift = code == 0 ? 0.0 : F_THRESHOLD - (fine_f(code, 1.1) + fine_f(code - 1, 1.1)) / 2.0;
    $display("info  %-9s reference code %0d to %0d, code 0 %.4f GHz, code 31 %.4f GHz, bus settle %.1f us",
             corner_name, ref_low, ref_high, fine_f(0, 1.1) / 1e9, fine_f(31, 1.1) / 1e9, bus_settle * 1e6);

    // Curves as fitted, CLK_REF 50 ppm fast
    clk_ppm = 50.0;
    EN_IN = 1'b1; RNG_IN = 1'b0; vtune_free = 0.6;
    run_search();
    check(CAL_DONE === 1'b1 && CAL_ERROR === 1'b0 && code_accepted(int'(BAND)),
          $sformatf("curves as fitted end done on an accepted code (done %b, error %b, code %0d, borderline %b)",
                    CAL_DONE, CAL_ERROR, BAND, borderline));
    if (CAL_DONE === 1'b1)
      check(range_covered(int'(BAND)),
            $sformatf("fine range at code %0d covers 24.00 to 24.25 GHz (%.4f to %.4f GHz)",
                      BAND, fine_f(int'(BAND), 1.1) / 1e9, fine_f(int'(BAND), 0.1) / 1e9));

    // Threshold half a step from the nearest codes
    clk_ppm = 0.0;
    set_vco(1.0, mid_shift);
    code = reference_code(F_THRESHOLD);
    run_search();
    good_code = int'(BAND);
    check(CAL_DONE === 1'b1 && CAL_ERROR === 1'b0 && good_code == code,
          $sformatf("curves shifted %.1f MHz end done on code %0d (code %0d)", mid_shift / 1e6, code, good_code));
    check(range_covered(good_code),
          $sformatf("fine range at code %0d covers 24.00 to 24.25 GHz (%.4f to %.4f GHz)",
                    good_code, fine_f(good_code, 1.1) / 1e9, fine_f(good_code, 0.1) / 1e9));
    check(search_gates == 6, $sformatf("five probes and a recount (%0d gates)", search_gates));

    // Outside a search
    follows = 1'b1;
    EN_IN = 1'b0; RNG_IN = 1'b1; #100;
    if (EN !== 1'b0 || RNG !== 1'b1 || TUNE_HOLD !== 1'b0 || int'(BAND) != good_code) follows = 1'b0;
    EN_IN = 1'b1; RNG_IN = 1'b0; #100;
    if (EN !== 1'b1 || RNG !== 1'b0 || TUNE_HOLD !== 1'b0 || int'(BAND) != good_code) follows = 1'b0;
    check(follows, "after the search EN and RNG follow their inputs and BAND holds");

    // Other legal starts on the curves as fitted
    set_vco(1.0, 0.0);
    start_from(1'b1, 1'b1, 0.1, -50.0, "wide range, VTUNE 0.1 V, CLK_REF 50 ppm slow");
    start_from(1'b1, 1'b1, 1.1, 50.0, "wide range, VTUNE 1.1 V, CLK_REF 50 ppm fast");
    start_from(1'b0, 1'b0, 0.6, 0.0, "EN_IN low, fine range");
    start_from(1'b0, 1'b1, 1.1, -50.0, "EN_IN low, wide range, VTUNE 1.1 V");
    EN_IN = 1'b1; RNG_IN = 1'b0; vtune_free = 0.6; clk_ppm = 0.0;

    check(held_faults == 0, $sformatf("EN high, RNG low and TUNE_HOLD high through every search (%0d cycles off)",
                                      held_faults));
    check(gates_unsettled == 0 && gates_unforced == 0,
          $sformatf("every gate opens within 1 MHz of the settled frequency (worst %.3f MHz, %0d unsettled)",
                    worst_offset / 1e6, gates_unsettled));

    // Recount after a drift, from a code that probed 0.1 count under the threshold: one count above is
    // the count's own quantisation and ends done, three counts above is a moved bus and ends in an error
    set_vco(1.0, 0.0);
    code = reference_code(F_THRESHOLD);
    drift_base = (dut.COUNT_THRESHOLD - 0.1) * COUNT_HZ - fine_f(code, 1.1);
    set_vco(1.0, drift_base);
    recount_drift = COUNT_HZ;
    run_search();
    check(CAL_DONE === 1'b1 && CAL_ERROR === 1'b0 && int'(BAND) == code,
          $sformatf("recount one count above the threshold after a drift ends done on code %0d (done %b, error %b, code %0d)",
                    code, CAL_DONE, CAL_ERROR, BAND));
    set_vco(1.0, drift_base);
    recount_drift = 3.0 * COUNT_HZ;
    run_search();
    check(CAL_ERROR === 1'b1 && CAL_DONE === 1'b0,
          $sformatf("recount three counts above the threshold after a drift ends in an error (done %b, error %b)",
                    CAL_DONE, CAL_ERROR));
    recount_drift = 0.0;

    // Faults of the VCO and the curves
    good_code = int'(BAND);
    set_vco(0.45, mid_shift);
    run_search();
    check(CAL_ERROR === 1'b1 && CAL_DONE === 1'b0, "VCO at 0.45 of its frequency ends in an error");
    check(int'(BAND) == good_code, $sformatf("BAND keeps the last result after an error (code %0d)", BAND));

    set_vco(1.0, -1.2e9);
    run_search();
    check(CAL_ERROR === 1'b1 && CAL_DONE === 1'b0,
          $sformatf("every code below the threshold ends in an error (search at code %0d)", dut.code));

    set_vco(1.0, 1.2e9);
    run_search();
    check(CAL_ERROR === 1'b1 && CAL_DONE === 1'b0,
          $sformatf("no code below the threshold ends in an error (search at code %0d)", dut.code));

    // Counter overflow. Curves raised by exactly one wrap of the counter read as the fitted counts once
    // wrapped, so without the overflow flag this search would end done on the fitted code.
    good_code = int'(BAND);
    set_vco(1.0, COUNT_WRAP * COUNT_HZ);
    run_search();
    check(CAL_ERROR === 1'b1 && CAL_DONE === 1'b0 && overflows == 1 && search_gates == 1,
          $sformatf("counts one wrap above the curves end in an error at the first gate (done %b, error %b, %0d gates)",
                    CAL_DONE, CAL_ERROR, search_gates));
    check(int'(BAND) == good_code, $sformatf("BAND keeps the last result after an overflow (code %0d)", BAND));

    // Largest count that does not wrap: every probe reads above the threshold, and the search runs to the recount
    set_vco(1.0, 0.0);
    set_vco(1.0, (COUNT_WRAP - 2.0) * COUNT_HZ - fine_f(15, 1.1));
    run_search();
    check(CAL_ERROR === 1'b1 && CAL_DONE === 1'b0 && overflows == 0 && search_gates == 6,
          $sformatf("counts just under the wrap are read without overflow (%0d gates, %0d overflows)",
                    search_gates, overflows));

    set_vco(1.0, 0.0);
  endtask

  // MAIN
  initial begin
    $display("info  DUT settle wait %0d cycles, curves at %s ask for %0d", dut.SETTLE_CYCLES, BUS_SETTLE_CORNER,
             BUS_SETTLE_CYCLES);
    load_curves(0);
    corner_name = "all";
    #100;
    check(dut.SETTLE_CYCLES >= BUS_SETTLE_CYCLES,
          $sformatf("settle wait covers the coarse bus at every corner (worst %s)", BUS_SETTLE_CORNER));
    check(dut.COUNT_THRESHOLD == THRESHOLD_COUNT,
          $sformatf("COUNT_THRESHOLD %0d is the count of f_threshold (%0d)", dut.COUNT_THRESHOLD, THRESHOLD_COUNT));
    check(CAL_DONE === 1'b0 && CAL_ERROR === 1'b0 && TUNE_HOLD === 1'b0 && BAND === 5'd16,
          "outputs at their reset values");
    #100 RST_N = 1'b1;
    #200;

    for (int corner = 0; corner < CORNERS; corner++) run_corner(corner);

    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $finish;
  end

  // WATCHDOG
  initial begin
    #(WATCHDOG_NS);
    $display("watchdog: simulation stopped at %.0f ns", $realtime);
    $fatal(1, "watchdog");
  end

endmodule
