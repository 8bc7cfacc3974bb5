`timescale 1ns / 1ps

module kohstrip_trim_tb #(
    parameter int TRIALS = 100,
    // peak noise as ENC, 10 pF strip at tt unless set
    parameter real ENC_E = 667.0
);
  // channel at tt, schematic: Cf bank and gain at code 8 from the datasheet's trim table, ENC from its noise table
  localparam real CF_FIXED_FF = 225.5;
  localparam real CF_UNIT_FF = 2.65;
  localparam real GAIN_AT_8_MV_FC = 29.3;
  localparam real ELECTRON_FC = 1.602e-4;
  localparam real TARGET_MV_FC = 30.0;
  localparam real NOISE_MV = ENC_E * ELECTRON_FC * TARGET_MV_FC;
  localparam int NOISE_UV = int'(NOISE_MV * 1000.0);
  localparam real BASELINE_MV = 400.0;
  localparam real TEST_FC = 10.0;
  localparam real PEAK_NS = 90.0;

  // half a gain step at the target, so that vth picks the nearest code
  localparam real CF_TARGET_FF = (CF_FIXED_FF + 8 * CF_UNIT_FF) * GAIN_AT_8_MV_FC / TARGET_MV_FC;
  localparam real HALF_STEP_MV = 0.5 * TARGET_MV_FC * TEST_FC * CF_UNIT_FF / CF_TARGET_FF;

  // timing of the trim procedure in the datasheet
  localparam real CLOCK_NS = 100.0;
  localparam real POR_NS = 20000.0;
  localparam real RESET_NS = 1000.0;
  localparam real SETTLE_NS = 10000.0;
  localparam real RETURN_NS = 1000.0;
  localparam real WAIT_NS = 35000.0;
  localparam real OPEN_BEFORE_NS = 50.0;
  localparam real CLOSE_AFTER_NS = 200.0;

  // noisy trims
  localparam int TRIAL_SEED = 1000;
  localparam int NOISE_SEED = 5000;
  localparam real SEARCH_MV = 0.1;
  // the raw gain spreads over most of the trim range, so every code is a possible answer
  localparam int GAIN_LOW_UV = 27600;
  localparam int GAIN_HIGH_UV = 32000;
  localparam int BASELINE_LOW_UV = 390000;
  localparam int BASELINE_HIGH_UV = 410000;
  // a trim outcome rarer than this under the channel's noise, or misses this many sigma above
  // their expected count, point at the logic rather than at the seed
  localparam real IMPOSSIBLE = 1e-6;
  localparam real MISS_SIGMAS = 4.0;
  localparam real V0_BIAS_MAX_MV = 1.0;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic mode = 1'b0;
  logic [1:0] votes = 2'd0;
  logic pol = 1'b0;
  logic hit = 1'b0;
  logic load = 1'b0;
  logic [3:0] code_in = 4'd0;
  wire [3:0] trim;
  wire inj, hit_clr, csa_rst, busy, done;
  wire [6:0] count;

  kohstrip_trim dut (.*);

  always #50 clk = ~clk;

  int failures = 0;

  task automatic fail(input string what);
    failures++;
    if (failures <= 40) $display("FAIL at %0.1f ns: %s", $realtime, what);
  endtask

  function automatic bit near(input real a, input real b);
    return a - b < 0.001 && b - a < 0.001;
  endfunction

  function automatic int needed_of(input logic [1:0] code);
    case (code)
      2'd0: return 1;
      2'd1: return 4;
      2'd2: return 16;
      default: return 64;
    endcase
  endfunction

  function automatic real gain(input real at_8, input int code);
    return at_8 * (CF_FIXED_FF + 8 * CF_UNIT_FF) / (CF_FIXED_FF + code * CF_UNIT_FF);
  endfunction

  function automatic int nearest_code(input real at_8);
    real best;
    int code;
    code = 0;
    best = 1e9;
    for (int c = 0; c < 16; c++) begin
      real miss;
      miss = gain(at_8, c) - TARGET_MV_FC;
      if (miss < 0) miss = -miss;
      if (miss < best) begin
        best = miss;
        code = c;
      end
    end
    return code;
  endfunction

  // run state, shared by the tasks and the monitors
  bit run_trim = 1'b0;
  int run_needed = 1;
  int run_edges = 0;
  int run_windows = 0;
  int run_fired = 0;
  logic [3:0] model_code = 4'b1000;
  logic [3:0] held_code = 4'b1000;
  int model_count = 0;
  realtime start_edge = -1.0;
  realtime released_at = 0.0;
  realtime reset_rise = -1.0;
  realtime reset_fall = -1.0;
  realtime window_opened = -1.0;
  realtime judged_at = -1.0;
  realtime returned_at = -1.0;
  bit powering_up = 1'b1;
  bit return_due = 1'b0;
  bit window_edge = 1'b0;
  bit abort = 1'b0;

  // behavioural channel
  real channel_gain = GAIN_AT_8_MV_FC;
  real baseline_mv = BASELINE_MV;
  real vth_mv = 700.0;
  real charge_fc = TEST_FC;
  bit noisy = 1'b0;
  integer noise_seed = NOISE_SEED;
  bit scripted = 1'b0;
  int script_fires[4];
  int pulse_index = 0;
  logic peak_due = 1'b0;

  function automatic real peak_at(input int code);
    return baseline_mv + gain(channel_gain, code) * charge_fc;
  endfunction

  // the scripted channel fires in k of the n windows of a decision, spread evenly
  function automatic bit scripted_fire(input int index, input int needed);
    int k;
    int j;
    k = script_fires[(index / needed) % 4];
    j = index % needed;
    return (j + 1) * k / needed > j * k / needed;
  endfunction

  // the edge away from pol injects the charge that the polarity stage turns positive
  always @(posedge inj or negedge inj)
    if (rst_n === 1'b1 && csa_rst === 1'b0) begin : pulse
      real peak;
      peak = baseline_mv + (inj !== pol ? 1.0 : -1.0) * gain(channel_gain, trim) * charge_fc;
      if (noisy) peak = peak + $dist_normal(noise_seed, 0, NOISE_UV) / 1000.0;
      if (scripted && inj !== pol) begin
        peak = vth_mv + (scripted_fire(pulse_index, run_needed) ? 10.0 : -10.0);
        pulse_index++;
      end
      if (peak > vth_mv) peak_due <= #(PEAK_NS) 1'b1;
    end

  // hit latch
  always @(posedge peak_due) begin
    if (hit_clr === 1'b0) hit <= 1'b1;
    peak_due <= 1'b0;
  end

  always @(posedge hit_clr) hit <= 1'b0;

  always @(negedge rst_n) begin
    window_opened = -1.0;
    return_due = 1'b0;
    powering_up = 1'b1;
  end

  always @(posedge rst_n) released_at = $realtime;

  // csa_rst
  always @(posedge csa_rst)
    if (rst_n === 1'b1) begin
      reset_rise = $realtime;
      if (!(run_trim && near($realtime, start_edge))) fail("csa_rst rose other than at the start of a trim");
    end

  always @(negedge csa_rst)
    if (rst_n === 1'b1) begin
      reset_fall = $realtime;
      if (powering_up) begin
        // rst_n is released between clock edges, so the hold is counted from the next edge
        if ($realtime - released_at <= POR_NS - CLOCK_NS || $realtime - released_at > POR_NS)
          fail($sformatf("csa_rst held %0.1f ns after reset", $realtime - released_at));
        powering_up = 1'b0;
      end else if (!near($realtime - reset_rise, RESET_NS))
        fail($sformatf("csa_rst high for %0.1f ns in a trim", $realtime - reset_rise));
    end

  // injections
  always @(posedge inj or negedge inj)
    if (rst_n === 1'b1 && !powering_up) begin : edges
      realtime since;
      realtime interval;
      if (inj !== pol) begin
        if (return_due) fail("judged edge before the return of the previous one");
        if (hit_clr !== 1'b0 || !near($realtime - window_opened, OPEN_BEFORE_NS))
          fail("judged edge without a strobe window opened 50 ns before it");
        if (csa_rst !== 1'b0) fail("injection while csa_rst is high");
        if (busy !== 1'b1) fail("injection while not busy");
        if (run_edges == 0) begin
          since = run_trim ? reset_fall : start_edge;
          interval = run_trim ? SETTLE_NS : WAIT_NS;
        end else begin
          since = returned_at;
          interval = WAIT_NS;
        end
        if (!near($realtime - since, interval))
          fail($sformatf("judged edge %0d after %0.1f ns, expected %0.1f ns", run_edges, $realtime - since, interval));
        if (trim !== (run_trim ? model_code : held_code))
          fail($sformatf("judged edge %0d with code %b, expected %b", run_edges, trim, run_trim ? model_code : held_code));
        window_edge = 1'b1;
        judged_at = $realtime;
        return_due = 1'b1;
        run_edges++;
      end else if (return_due) begin
        if (!near($realtime - judged_at, RETURN_NS))
          fail($sformatf("return %0.1f ns after the judged edge", $realtime - judged_at));
        if (hit_clr !== 1'b1) fail("return inside a strobe window");
        return_due = 1'b0;
        returned_at = $realtime;
      end else if (busy === 1'b1) fail("inj moved back to pol with no judged edge");
    end

  // strobe windows, and the reference of the votes
  always @(negedge hit_clr)
    if (rst_n === 1'b1) begin
      window_opened = $realtime;
      window_edge = 1'b0;
    end

  always @(posedge hit_clr)
    if (rst_n === 1'b1 && window_opened >= 0) begin : close
      int index;
      if (!window_edge) fail("strobe window without a judged edge");
      else if (!near($realtime - judged_at, CLOSE_AFTER_NS) || !near($realtime - window_opened, OPEN_BEFORE_NS + CLOSE_AFTER_NS))
        fail($sformatf("strobe window of %0.1f ns closed %0.1f ns after the judged edge", $realtime - window_opened, $realtime - judged_at));
      window_opened = -1.0;
      // the latch clears after this, so hit is the value that the logic samples
      run_fired += (hit === 1'b1);
      run_windows++;
      if (run_windows % run_needed == 0) begin
        if (run_trim) begin
          index = 4 - run_windows / run_needed;
          if (index >= 0) begin
            if (2 * run_fired < run_needed) model_code[index] = 1'b0;
            if (index > 0) model_code[index-1] = 1'b1;
          end
        end
        model_count = run_fired;
        run_fired = 0;
      end
    end

  // busy and done
  always @(posedge busy)
    if (rst_n === 1'b1 && !near($realtime, start_edge)) fail("busy rose without a start");

  always @(negedge busy)
    if (rst_n === 1'b1) begin : idle
      realtime at;
      at = $realtime;
      #1;
      if (done !== 1'b1 && !near(at, reset_fall)) fail("busy fell without done");
    end

  always @(negedge done)
    if (rst_n === 1'b1 && !near($realtime, start_edge)) fail("done fell without a start");

  always @(posedge done)
    if (rst_n === 1'b1) begin : finish
      realtime at;
      at = $realtime;
      #1;
      if (busy !== 1'b0) fail("done rose while busy");
      if (!near(at, returned_at)) fail("done rose other than at the last return");
      if (run_windows != run_needed * (run_trim ? 4 : 1))
        fail($sformatf("%0d windows in a run of %0d votes", run_windows, run_needed));
      if (count !== 7'(model_count)) fail($sformatf("count %0d, expected %0d", count, model_count));
      if (trim !== (run_trim ? model_code : held_code))
        fail($sformatf("code %b at done, expected %b", trim, run_trim ? model_code : held_code));
    end

  // stimulus
  task automatic load_code(input logic [3:0] code);
    @(negedge clk);
    load = 1'b1;
    code_in = code;
    @(negedge clk);
    load = 1'b0;
    if (trim !== code) fail($sformatf("load of %b gave %b", code, trim));
    held_code = code;
  endtask

  // disturb is a start and a load in the reset and later in the run, which the logic must ignore
  task automatic run(input bit trim_mode, input logic [1:0] votes_code, input bit disturb = 1'b0);
    int limit;
    int cycle;
    @(negedge clk);
    if (inj !== pol) fail("inj does not rest at the level of pol");
    mode = ~trim_mode;
    votes = votes_code;
    run_trim = trim_mode;
    run_needed = needed_of(votes_code);
    run_edges = 0;
    run_windows = 0;
    run_fired = 0;
    model_code = trim_mode ? 4'b1000 : held_code;
    pulse_index = 0;
    start = 1'b1;
    start_edge = $realtime + CLOCK_NS / 2;
    @(negedge clk);
    start = 1'b0;
    if (busy !== 1'b1 || done !== 1'b0) fail("start did not raise busy and clear done");
    limit = (trim_mode ? 4 : 1) * run_needed * 400 + 200;
    cycle = 0;
    while (done !== 1'b1 && cycle < limit && !abort) begin
      if (disturb && (cycle == 3 || cycle == 500)) begin
        start = 1'b1;
        mode = trim_mode;
        load = 1'b1;
        code_in = 4'b0011;
      end else if (disturb && (cycle == 4 || cycle == 501)) begin
        start = 1'b0;
        mode = ~trim_mode;
        load = 1'b0;
      end
      @(negedge clk);
      cycle++;
    end
    if (abort) abort = 1'b0;
    else if (done !== 1'b1) fail("the run never ended");
    if (trim_mode) held_code = trim;
  endtask

  int cases = 0;

  // the trim ends on the highest code whose pulse still passes vth
  function automatic int expected_code();
    int code;
    code = 0;
    for (int c = 0; c < 16; c++) if (peak_at(c) > vth_mv) code = c;
    return code;
  endfunction

  task automatic trim_case(input int target, input logic [3:0] from, input logic [1:0] votes_code, input bit disturb = 1'b0);
    if (target > 15) vth_mv = peak_at(0) + 1.0;
    else if (target == 15) vth_mv = peak_at(15) - 1.0;
    else vth_mv = (peak_at(target) + peak_at(target + 1)) / 2;
    load_code(from);
    run(1'b1, votes_code, disturb);
    if (trim !== 4'(expected_code()))
      fail($sformatf("trim from %b at %0d votes, pol %b: code %0d, expected %0d", from, needed_of(votes_code), pol, trim, expected_code()));
    cases++;
  endtask

  task automatic count_case(input real vth, input logic [1:0] votes_code, input int expected);
    vth_mv = vth;
    run(1'b0, votes_code);
    if (count !== 7'(expected)) fail($sformatf("count %0d at %0d votes, expected %0d", count, needed_of(votes_code), expected));
    cases++;
  endtask

  task automatic scripted_trim(input logic [1:0] votes_code, input int first, second, third, fourth);
    logic [3:0] expected;
    int needed;
    needed = needed_of(votes_code);
    scripted = 1'b1;
    script_fires[0] = first;
    script_fires[1] = second;
    script_fires[2] = third;
    script_fires[3] = fourth;
    expected = 4'b0000;
    for (int b = 0; b < 4; b++) if (2 * script_fires[b] >= needed) expected[3-b] = 1'b1;
    run(1'b1, votes_code);
    if (trim !== expected)
      fail($sformatf("%0d votes with %0d, %0d, %0d and %0d windows fired: code %b, expected %b",
                     needed, first, second, third, fourth, trim, expected));
    scripted = 1'b0;
    cases++;
  endtask

  task automatic scripted_count(input logic [1:0] votes_code, input int fires);
    scripted = 1'b1;
    script_fires[0] = fires;
    run(1'b0, votes_code);
    if (count !== 7'(fires)) fail($sformatf("count %0d at %0d votes, %0d windows fired", count, needed_of(votes_code), fires));
    scripted = 1'b0;
    cases++;
  endtask

  // half-fire threshold by bisection on count mode
  task automatic half_fire(input real charge, input logic [1:0] votes_code, output real threshold);
    real low;
    real high;
    charge_fc = charge;
    low = BASELINE_LOW_UV / 1000.0 + GAIN_LOW_UV / 1000.0 * 0.9 * charge;
    high = BASELINE_HIGH_UV / 1000.0 + GAIN_HIGH_UV / 1000.0 * 1.1 * charge;
    while (high - low > SEARCH_MV) begin
      vth_mv = (low + high) / 2;
      run(1'b0, votes_code);
      if (2 * count >= needed_of(votes_code)) low = vth_mv;
      else high = vth_mv;
    end
    threshold = (low + high) / 2;
  endtask

  // odds of each code from the channel's own noise, walking the search bit by bit
  real odds[16];

  function automatic real normal_above(input real x);
    // erfc of Abramowitz and Stegun 7.1.26, kept 1.5e-7
    real z;
    real t;
    real tail;
    z = (x < 0 ? -x : x) / $sqrt(2.0);
    t = 1.0 / (1.0 + 0.3275911 * z);
    tail = 0.5 * t * (0.254829592 + t * (-0.284496736 + t * (1.421413741 + t * (-1.453152027 + t * 1.061405429)))) * $exp(-z * z);
    return x < 0 ? 1.0 - tail : tail;
  endfunction

  function automatic real keep_odds(input real fire, input int needed);
    real total;
    real ways;
    total = 0.0;
    for (int k = (needed + 1) / 2; k <= needed; k++) begin
      ways = 1.0;
      for (int i = 0; i < k; i++) ways = ways * (needed - i) / (i + 1);
      total += ways * (fire ** k) * ((1.0 - fire) ** (needed - k));
    end
    return total;
  endfunction

  task automatic code_odds(input int needed);
    real updated[16];
    real keep;
    for (int c = 0; c < 16; c++) odds[c] = 0.0;
    odds[8] = 1.0;
    for (int b = 3; b >= 0; b--) begin
      for (int c = 0; c < 16; c++) updated[c] = 0.0;
      for (int c = 0; c < 16; c++)
        if (odds[c] > 0.0) begin
          keep = keep_odds(normal_above((vth_mv - peak_at(c)) / NOISE_MV), needed);
          updated[b > 0 ? c | (1 << (b - 1)) : c] += odds[c] * keep;
          updated[b > 0 ? (c & ~(1 << b)) | (1 << (b - 1)) : c & ~(1 << b)] += odds[c] * (1.0 - keep);
        end
      for (int c = 0; c < 16; c++) odds[c] = updated[c];
    end
  endtask

  int spread[-15:15];
  int missed = 0;
  real noise_error[TRIALS];

  // smallest error that at least 99% of the noisy trials keep
  function automatic real percentile_99();
    int needed;
    real best;
    needed = (99 * TRIALS + 99) / 100;
    best = 1e9;
    for (int i = 0; i < TRIALS; i++) begin
      int kept;
      kept = 0;
      for (int j = 0; j < TRIALS; j++) if (noise_error[j] <= noise_error[i]) kept++;
      if (kept >= needed && noise_error[i] < best) best = noise_error[i];
    end
    return best;
  endfunction

  initial begin
    real v5;
    real v10;
    real v0;
    real bias_sum;
    real bias_squares;
    real bias_worst;
    real miss_expected;
    real miss_variance;
    real miss_exact_v0;
    real trim_vth;
    real bias;
    real rms;
    real off;
    real off_squares;
    real off_worst;
    integer setup_seed;
    int nearest;
    int error;

    // power-up
    #420 rst_n = 1'b1;
    wait (busy === 1'b0);
    @(negedge clk);
    if (trim !== 4'b1000 || done !== 1'b0 || count !== 7'd0 || inj !== pol)
      fail("outputs after power-up are not 1000, done low, count 0 and inj at pol");

    // every code at one vote, from a code that is not the reset code, both polarities
    for (int p = 0; p < 2; p++) begin
      pol = p[0];
      for (int target = 0; target <= 16; target++) trim_case(target, 4'(~target), 2'd0);
    end

    // a restart from 0111 that must find 9
    pol = 1'b0;
    trim_case(9, 4'b0111, 2'd1);
    pol = 1'b1;
    trim_case(9, 4'b0111, 2'd1);

    // the other vote settings, a start and a load in mid-trim ignored
    for (int p = 0; p < 2; p++) begin
      pol = p[0];
      for (int v = 1; v < 4; v++) begin
        trim_case(6, 4'b0111, 2'(v), 1'b1);
        trim_case(v == 3 ? 0 : 13, 4'b1111, 2'(v));
      end
    end

    // vote thresholds: exactly half keeps the bit, one fewer clears it
    for (int v = 0; v < 4; v++) begin
      int half;
      half = (needed_of(2'(v)) + 1) / 2;
      scripted_trim(2'(v), half, half - 1, half, half - 1);
      scripted_trim(2'(v), half - 1, half, half - 1, half);
      scripted_trim(2'(v), needed_of(2'(v)), 0, half, half - 1);
    end

    // count mode on a loaded code, which it must keep
    pol = 1'b0;
    load_code(4'b0101);
    for (int v = 0; v < 4; v++) begin
      int needed;
      needed = needed_of(2'(v));
      count_case(peak_at(5) - 1.0, 2'(v), needed);
      count_case(peak_at(5) + 1.0, 2'(v), 0);
      scripted_count(2'(v), 1);
      scripted_count(2'(v), (needed + 1) / 2);
      scripted_count(2'(v), needed - 1);
    end
    pol = 1'b1;
    count_case(peak_at(5) - 1.0, 2'd1, 4);

    // the whole procedure without noise: V0 from pulses, then the trim at 16 votes
    pol = 1'b0;
    load_code(4'b1000);
    half_fire(5.0, 2'd1, v5);
    half_fire(10.0, 2'd1, v10);
    v0 = 2 * v5 - v10;
    if (v0 - baseline_mv > 3 * SEARCH_MV || baseline_mv - v0 > 3 * SEARCH_MV)
      fail($sformatf("V0 %0.2f mV without noise, baseline %0.2f mV", v0, baseline_mv));
    vth_mv = v0 + TARGET_MV_FC * TEST_FC - HALF_STEP_MV;
    charge_fc = TEST_FC;
    run(1'b1, 2'd2);
    if (trim !== 4'(nearest_code(channel_gain)))
      fail($sformatf("procedure without noise ended at code %0d, nearest is %0d", trim, nearest_code(channel_gain)));
    cases++;

    // reset in mid-trim
    vth_mv = peak_at(9) - 1.0;
    fork
      run(1'b1, 2'd1);
      begin
        repeat (2000) @(negedge clk);
        rst_n = 1'b0;
        #1;
        if (trim !== 4'b1000 || csa_rst !== 1'b1 || busy !== 1'b1 || done !== 1'b0 || hit_clr !== 1'b1 || count !== 7'd0 || inj !== 1'b0)
          fail("outputs in a reset during a trim");
        #300 rst_n = 1'b1;
        wait (busy === 1'b0);
        abort = 1'b1;
      end
    join
    @(negedge clk);
    if (trim !== 4'b1000 || done !== 1'b0 || inj !== pol) fail("outputs after a reset during a trim");
    cases++;
    $display("checked cases = %0d", cases);

    // noisy trims at 16 votes
    bias_sum = 0.0;
    bias_squares = 0.0;
    bias_worst = 0.0;
    miss_expected = 0.0;
    miss_variance = 0.0;
    miss_exact_v0 = 0.0;
    off_squares = 0.0;
    off_worst = 0.0;
    for (int e = -15; e <= 15; e++) spread[e] = 0;
    setup_seed = TRIAL_SEED;
    noise_seed = NOISE_SEED;
    for (int trial = 0; trial < TRIALS; trial++) begin
      channel_gain = $dist_uniform(setup_seed, GAIN_LOW_UV, GAIN_HIGH_UV) / 1000.0;
      baseline_mv = $dist_uniform(setup_seed, BASELINE_LOW_UV, BASELINE_HIGH_UV) / 1000.0;
      pol = trial % 2;
      noisy = 1'b1;
      load_code(4'b1000);
      half_fire(5.0, 2'd3, v5);
      half_fire(10.0, 2'd3, v10);
      v0 = 2 * v5 - v10;
      bias = v0 - baseline_mv;
      bias_sum += bias;
      bias_squares += bias * bias;
      if ((bias < 0 ? -bias : bias) > (bias_worst < 0 ? -bias_worst : bias_worst)) bias_worst = bias;
      vth_mv = v0 + TARGET_MV_FC * TEST_FC - HALF_STEP_MV;
      charge_fc = TEST_FC;
      run(1'b1, 2'd2);
      noisy = 1'b0;
      nearest = nearest_code(channel_gain);
      error = int'(trim) - nearest;
      spread[error]++;
      off = 100.0 * (gain(channel_gain, trim) / TARGET_MV_FC - 1.0);
      noise_error[trial] = 100.0 * (gain(channel_gain, trim) / gain(channel_gain, nearest) - 1.0);
      if (noise_error[trial] < 0) noise_error[trial] = -noise_error[trial];
      off_squares += off * off;
      if ((off < 0 ? -off : off) > (off_worst < 0 ? -off_worst : off_worst)) off_worst = off;

      // the same odds with V0 exact, to part the misses of the votes from those of V0
      trim_vth = vth_mv;
      vth_mv = baseline_mv + TARGET_MV_FC * TEST_FC - HALF_STEP_MV;
      code_odds(16);
      miss_exact_v0 += 1.0 - odds[nearest];
      vth_mv = trim_vth;
      code_odds(16);
      miss_expected += 1.0 - odds[nearest];
      miss_variance += odds[nearest] * (1.0 - odds[nearest]);
      if (odds[trim] < IMPOSSIBLE)
        fail($sformatf("trial %0d ended at code %0d, which the noise gives with odds %0.2e", trial, trim, odds[trim]));
      if (error != 0) begin
        missed++;
        $display("trial %0d: gain %0.3f mV/fC at code 8, baseline %0.2f mV, V0 %+0.2f mV off, code %0d, nearest %0d, odds of this code %0.3f",
                 trial, channel_gain, baseline_mv, bias, trim, nearest, odds[trim]);
      end
    end

    bias = bias_sum / TRIALS;
    rms = $sqrt(bias_squares / TRIALS);
    $display("noisy trims: %0d at 16 votes, noise %0.2f mV rms, vth %0.2f mV above V0", TRIALS, NOISE_MV, TARGET_MV_FC * TEST_FC - HALF_STEP_MV);
    for (int e = -15; e <= 15; e++) if (spread[e] > 0) $display("code error %+0d: %0d trials", e, spread[e]);
    $display("misses: %0d, expected from the noise %0.1f with sigma %0.1f, %0.1f with V0 exact", missed, miss_expected, $sqrt(miss_variance), miss_exact_v0);
    $display("V0 from pulses against the baseline: mean %+0.3f mV, rms %0.3f mV, worst %+0.3f mV", bias, rms, bias_worst);
    $display("gain after trim against %0.1f mV/fC: rms %0.2f%%, worst %+0.2f%%", TARGET_MV_FC, $sqrt(off_squares / TRIALS), off_worst);
    $display("noisy trim error against the nearest code, 99th percentile: %0.2f%%", percentile_99());
    if (missed > miss_expected + MISS_SIGMAS * $sqrt(miss_variance) + 1.0)
      fail("more misses than the channel's noise explains");
    if (bias > V0_BIAS_MAX_MV || -bias > V0_BIAS_MAX_MV) fail("V0 from pulses is biased by 1 mV or more");

    $display("v0_bias_mv = %0.3f", bias);
    $display("trim_noise_p99_pct = %0.3f", percentile_99());
    $display("failures = %0d", failures);
    $finish;
  end

  // a stuck logic must not hang the run
  initial begin
    // about 50 ms of trial each, beside the fixed cases
    #(20.0e9 + TRIALS * 60.0e6);
    fail("the bench ran out of time");
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
