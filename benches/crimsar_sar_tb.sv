// Self-checking bench of the SAR logic around the real-number front end with ideal parameters.
module crimsar_sar_tb;

  timeunit 1ns;
  timeprecision 1ps;

  localparam real LSB_V = 2.0 / 1024;
  localparam real FAST_PERIOD_NS = 62.5;
  localparam real SLOW_PERIOD_NS = 1000.0;
  localparam real TOP_LIMIT_V = 2 * LSB_V;
  localparam logic [9:0] PARK_P = 10'b01_1111_1111;

  // Rising edges after PD falls, counted on CLK. Edges 1 and 2 clock the release synchronizer,
  // and run rises at edge 2, so the wake holds states 0 to 15 from edge 2 to edge 17. Conversion
  // k holds state s from edge 18 + 16 k + s, and its DONE rises at the edge that starts state 14,
  // which makes the first DONE edge 32.
  localparam int SYNC_EDGES = 2;
  localparam int WAKE_EDGES = 16;
  localparam int FIRST_CONVERSION_EDGE = SYNC_EDGES + WAKE_EDGES;
  localparam int STATES = 16;
  localparam int DONE_STATE = 14;
  localparam int FIRST_DONE_EDGE = FIRST_CONVERSION_EDGE + DONE_STATE;
  localparam int MAX_CYCLES = 5000;

  // DEVICE UNDER TEST
  logic       CLK = 1'b0;
  logic       PD;
  logic       DEC;
  logic       SAMPLE;
  logic       STROBE;
  logic [9:0] SHARE;
  logic [9:0] PUP;
  logic [9:0] NUP;
  logic       LSHORT;
  logic       LPUP;
  logic       LPDN;
  logic       LNDN;
  logic [9:0] DOUT;
  logic       DONE;
  real        VIN = 0.0;
  real        VIN_SLOPE = 0.0;

  crimsar_sar sar (
    .CLK    (CLK),
    .PD     (PD),
    .DEC    (DEC),
    .SAMPLE (SAMPLE),
    .STROBE (STROBE),
    .SHARE  (SHARE),
    .PUP    (PUP),
    .NUP    (NUP),
    .LSHORT (LSHORT),
    .LPUP   (LPUP),
    .LPDN   (LPDN),
    .LNDN   (LNDN),
    .DOUT   (DOUT),
    .DONE   (DONE)
  );

  crimsar_frontend frontend (
    .SAMPLE    (SAMPLE),
    .STROBE    (STROBE),
    .SHARE     (SHARE),
    .PUP       (PUP),
    .NUP       (NUP),
    .VIN       (VIN),
    .VIN_SLOPE (VIN_SLOPE),
    .DEC       (DEC)
  );

  // FAILURES
  // A check fails once for each case and conversion, so one wrong state does not count for
  // every check point after it.
  int    failures = 0;
  int    codes_checked = 0;
  int    points_checked = 0;
  int    entries_checked = 0;
  int    wake_pulses = 0;
  string reported [$];
  string case_name = "power-up";

  function automatic void fail(string check, string where, string detail);
    string key;
    key = {check, "|", where};
    foreach (reported[index])
      if (reported[index] == key) return;
    reported.push_back(key);
    failures++;
    $display("FAIL %s: %s: %s", check, where, detail);
  endfunction

  // REFERENCE SEQUENCE
  real     period_ns = FAST_PERIOD_NS;
  int      edges = 0;
  int      cycles = 0;
  realtime rise_time = 0.0;
  realtime pd_time = 0.0;
  int      done_edge = -1;                 // edge of the last DONE since PD fell
  event    counted;
  event    high_check;
  event    low_check;

  function automatic int conversion_edge(int conversion, int state);
    return FIRST_CONVERSION_EDGE + STATES * conversion + state;
  endfunction

  function automatic string where();
    if (PD !== 1'b0) return {case_name, ", power-down"};
    if (edges < SYNC_EDGES) return {case_name, ", synchronizer"};
    if (edges < FIRST_CONVERSION_EDGE) return {case_name, ", wake"};
    return $sformatf("%s, conversion %0d", case_name, (edges - FIRST_CONVERSION_EDGE) / STATES);
  endfunction

  // INPUTS
  // Held inputs in LSB. The ideal code is floor(held) + 512 within 0 to 1023, and every input
  // sits at least a quarter LSB from a transition.
  real inputs [$];

  function automatic int ideal_code(real held);
    real code;
    code = $floor(held + 512.0);
    if (code < 0.0) return 0;
    if (code > 1023.0) return 1023;
    return int'(code);
  endfunction

  task automatic load_code_inputs(bit [31:0] seed);
    bit [31:0] random;
    int        transition;

    inputs.delete();

    // ends and beyond reach
    inputs.push_back(-600.0);
    inputs.push_back(-512.25);
    inputs.push_back(-511.75);
    inputs.push_back(511.75);
    inputs.push_back(512.25);
    inputs.push_back(600.0);

    // mid-scale
    inputs.push_back(-1.5);
    inputs.push_back(-0.5);
    inputs.push_back(0.5);
    inputs.push_back(1.5);

    // power-of-two transitions from both ends
    for (int bit_index = 0; bit_index < 10; bit_index++) begin
      transition = 1 << bit_index;
      inputs.push_back(transition - 512 - 0.25);
      inputs.push_back(transition - 512 + 0.25);
      if (transition != 512) begin
        inputs.push_back(512 - transition - 0.25);
        inputs.push_back(512 - transition + 0.25);
      end
    end

    // pseudo-random, xorshift
    random = seed;
    for (int index = 0; index < 32; index++) begin
      random ^= random << 13;
      random ^= random >> 17;
      random ^= random << 5;
      inputs.push_back(real'(int'(random % 1030) - 515) + 0.25 * (1 + (random >> 16) % 3));
    end
  endtask

  // CLOCK
  // Check points sit at a fifth of a period after each edge, and PD moves a quarter period after
  // an edge, so neither meets a clock edge.
  initial begin
    real half;
    #(period_ns / 2.0);
    forever begin
      half = period_ns / 2.0;
      CLK = 1'b1;
      #(0.4 * half) -> high_check;
      #(0.6 * half) CLK = 1'b0;
      #(0.4 * half) -> low_check;
      #(0.6 * half);
    end
  end

  always @(posedge CLK) begin
    rise_time = $realtime;
    cycles++;
    if (cycles > MAX_CYCLES) begin
      fail("watchdog", where(), $sformatf("still running after %0d clock cycles", MAX_CYCLES));
      finish();
    end

    if (PD === 1'b0) begin
      edges++;
      if (edges >= FIRST_CONVERSION_EDGE && (edges - FIRST_CONVERSION_EDGE) % STATES == 0
          && (edges - FIRST_CONVERSION_EDGE) / STATES < inputs.size())
        VIN = inputs[(edges - FIRST_CONVERSION_EDGE) / STATES] * LSB_V;

      if (edges > FIRST_DONE_EDGE && (edges - FIRST_DONE_EDGE - 1) % STATES == 0 && done_edge != edges - 1)
        fail(edges == FIRST_DONE_EDGE + 1 ? "done_first" : "done_period", where(),
             $sformatf("no DONE at edge %0d after PD fell", edges - 1));
      -> counted;
    end
  end

  always @(posedge PD) begin
    edges = 0;
    done_edge = -1;
    pd_time = $realtime;
  end

  // EXPECTED OUTPUTS
  localparam logic [36:0] PARKED = {1'b0, 1'b0, 10'b0, PARK_P, ~PARK_P, 1'b0, 1'b1, 1'b0, 1'b1, 1'b0};
  localparam logic [36:0] WAKING = PARKED | 37'b1 << 36;

  function automatic logic [36:0] outputs();
    return {SAMPLE, STROBE, SHARE, PUP, NUP, LSHORT, LPUP, LPDN, LNDN, DONE};
  endfunction

  function automatic string describe(logic [36:0] value);
    return $sformatf("SAMPLE %b STROBE %b SHARE %b PUP %b NUP %b LSHORT %b LPUP %b LPDN %b LNDN %b DONE %b",
                     value[36], value[35], value[34:25], value[24:15], value[14:5], value[4], value[3],
                     value[2], value[1], value[0]);
  endfunction

  // Group g is decided at the edge that ends state 13 - g and drives its plates from state 14 - g.
  // States 15 and 0 hold the park pattern with the sampling switches off in state 15.
  function automatic logic [36:0] converting(int state, bit high, logic [9:0] code);
    logic       park;
    logic [9:0] share;
    logic [9:0] up_p;
    logic [9:0] up_n;

    park = state == 15 || state == 0;
    for (int group = 1; group < 10; group++) begin
      share[group] = state >= 1 && state <= 13 - group;
      up_p[group]  = park ? PARK_P[group] : state >= 14 - group && !code[group];
      up_n[group]  = park ? !PARK_P[group] : state >= 14 - group && code[group];
    end
    share[0] = state >= 1 && state <= 14;
    up_p[0]  = park;
    up_n[0]  = 1'b0;

    return {state <= 3, state >= 4 && state <= 13 && !high, share, up_p, up_n,
            state == 1 || state == 2 || state == 3 && high, park, 1'b0, park, state == DONE_STATE};
  endfunction

  // CHECK POINTS
  task automatic check_point(bit high);
    int          conversion;
    int          state;
    logic [36:0] expected;
    logic [36:0] actual;

    points_checked++;
    actual = outputs();
    if (DONE === 1'b1 && edges != done_edge)
      fail("done_width", where(), $sformatf("DONE still high at edge %0d, rose at edge %0d", edges, done_edge));

    if (PD !== 1'b0) begin
      if (actual !== PARKED || DOUT !== 10'd0)
        fail("pd_quiet", where(), $sformatf("expected %s DOUT 0, got %s DOUT %b", describe(PARKED),
                                            describe(actual), DOUT));
    end else if (edges < SYNC_EDGES) begin
      if (actual !== PARKED)
        fail("sequence", where(), $sformatf("expected %s, got %s", describe(PARKED), describe(actual)));
    end else if (edges < FIRST_CONVERSION_EDGE) begin
      if (actual !== WAKING)
        fail("wake", where(), $sformatf("state %0d %s: expected %s, got %s", edges - SYNC_EDGES,
                                        high ? "high" : "low", describe(WAKING), describe(actual)));
    end else begin
      conversion = (edges - FIRST_CONVERSION_EDGE) / STATES;
      state = (edges - FIRST_CONVERSION_EDGE) % STATES;
      if (conversion < inputs.size()) begin
        expected = converting(state, high, 10'(ideal_code(inputs[conversion])));
        if (actual !== expected)
          fail("sequence", where(), $sformatf("state %0d %s: expected %s, got %s", state,
                                              high ? "high" : "low", describe(expected), describe(actual)));
        if (state == 15 && high) codes_checked++;
        if (state == 15 && high && DOUT !== 10'(ideal_code(inputs[conversion])))
          fail("code", where(), $sformatf("held %.2f LSB (%.6f V): expected %0d, got %0d (%b)",
                                          inputs[conversion], inputs[conversion] * LSB_V,
                                          ideal_code(inputs[conversion]), DOUT, DOUT));
      end
    end
  endtask

  always @(high_check) check_point(1'b1);
  always @(low_check) check_point(1'b0);

  // DONE AND DOUT
  logic done_previous;

  always @(DONE) begin
    if (done_previous !== 1'b1 && DONE === 1'b1) begin
      if (PD !== 1'b0 || edges < FIRST_CONVERSION_EDGE)
        fail("done_wake", where(), $sformatf("DONE rose at edge %0d after PD fell", edges));
      else if (edges < FIRST_DONE_EDGE || (edges - FIRST_DONE_EDGE) % STATES != 0 || $realtime != rise_time)
        fail(done_edge < 0 ? "done_first" : "done_period", where(),
             $sformatf("DONE rose at %.3f ns, edge %0d after PD fell, expected at edge %0d", $realtime,
                       edges, done_edge < 0 ? FIRST_DONE_EDGE : done_edge + STATES));
      done_edge = edges;
    end else if (done_previous === 1'b1 && DONE !== 1'b1) begin
      if (edges != done_edge + 1 || $realtime != rise_time)
        fail("done_width", where(), $sformatf("DONE fell at %.3f ns, edge %0d, having risen at edge %0d",
                                              $realtime, edges, done_edge));
    end
    done_previous = DONE;
  end

  // DOUT clears while PD is high, which is the only change allowed with DONE low.
  always @(DOUT)
    if (DONE !== 1'b1 && !(PD === 1'b1 && DOUT === 10'd0))
      fail("dout_hold", where(), $sformatf("DOUT changed to %b at %.3f ns with DONE %b", DOUT, $realtime, DONE));

  // POWER-DOWN
  always @(SAMPLE or STROBE or SHARE or PUP or NUP or LSHORT or LPUP or LPDN or LNDN or DONE or DOUT)
    if (PD === 1'b1 && $realtime > pd_time)
      fail("pd_quiet", where(), $sformatf("outputs moved at %.3f ns: %s DOUT %b", $realtime,
                                          describe(outputs()), DOUT));

  always @(posedge sar.gated_clock)
    if (PD === 1'b1)
      fail("pd_clock", where(), $sformatf("gated clock rose at %.3f ns", $realtime));

  // HOLDS
  // The wake ends with SAMPLE falling and rising again in one time step, because awake and the
  // counter move at the same edge. The switch closes again at once, so that pulse is no hold and
  // the plates at the last real fall stay the reference. A pulse of zero width anywhere else fails.
  logic       sample_previous;
  realtime    fall_time = -1.0;
  logic [9:0] hold_share;
  logic [9:0] hold_up_p;
  logic [9:0] hold_up_n;
  logic [9:0] last_share;
  logic [9:0] last_up_p;
  logic [9:0] last_up_n;

  always @(SAMPLE) begin
    if (sample_previous === 1'b1 && SAMPLE === 1'b0) begin
      last_share = hold_share;
      last_up_p  = hold_up_p;
      last_up_n  = hold_up_n;
      hold_share = SHARE;
      hold_up_p  = PUP;
      hold_up_n  = NUP;
      fall_time  = $realtime;
    end else if (sample_previous === 1'b0 && SAMPLE === 1'b1 && $realtime == fall_time) begin
      hold_share = last_share;
      hold_up_p  = last_up_p;
      hold_up_n  = last_up_n;
      wake_pulses++;
      if (PD !== 1'b0 || edges != FIRST_CONVERSION_EDGE || $realtime != rise_time)
        fail("sample_pulse", where(), $sformatf("SAMPLE pulsed low for zero time at %.3f ns, edge %0d",
                                                $realtime, edges));
    end
    sample_previous = SAMPLE;
  end

  // A bottom plate is at REFP (1 V) when driven up, at REFN (0 V) otherwise, and at the middle
  // level while shared. Each group moves its top plate by its share of the array's weight.
  function automatic real plate_level(logic shared, logic up);
    if (shared === 1'b1) return 0.5;
    return up === 1'b1 ? 1.0 : 0.0;
  endfunction

  function automatic real top_shift(logic [9:0] share, logic [9:0] up, logic [9:0] share_held,
                                    logic [9:0] up_held);
    real total;
    real shift;
    total = 0.0;
    shift = 0.0;
    for (int group = 0; group < 10; group++) total += frontend.weight[group];
    for (int group = 0; group < 10; group++)
      shift += frontend.weight[group] / total
               * (plate_level(share[group], up[group]) - plate_level(share_held[group], up_held[group]));
    return shift;
  endfunction

  task automatic check_entry();
    logic [36:0] actual;
    real         shift_p;
    real         shift_n;

    entries_checked++;
    actual = outputs();
    if (actual !== PARKED)
      fail("pd_entry", where(), $sformatf("1 ps after PD: expected %s, got %s", describe(PARKED),
                                          describe(actual)));

    shift_p = top_shift(SHARE, PUP, hold_share, hold_up_p);
    shift_n = top_shift(SHARE, NUP, hold_share, hold_up_n);
    if (shift_p > TOP_LIMIT_V || shift_p < -TOP_LIMIT_V || shift_n > TOP_LIMIT_V || shift_n < -TOP_LIMIT_V)
      fail("pd_top", where(), $sformatf("top plates %.4f V (P) and %.4f V (N) from their held values, limit %.4f V",
                                        shift_p, shift_n, TOP_LIMIT_V));
  endtask

  // SEQUENCE STEPS
  task automatic wait_edge(int target);
    while (edges < target) @(counted);
  endtask

  // PD falls while CLK is high, so the clock gate takes it at the next fall.
  task automatic power_up(string name);
    @(posedge CLK);
    #(0.3 * period_ns);
    case_name = name;
    PD = 1'b0;
  endtask

  task automatic power_down(string name, real delay_periods);
    #(delay_periods * period_ns);
    case_name = name;
    PD = 1'b1;
    #0.001;
    check_entry();
    repeat (4) @(posedge CLK);
  endtask

  task automatic finish();
    $display("logic bench checked %0d codes, %0d check points, %0d power-down entries; %0d zero-width SAMPLE pulses",
             codes_checked, points_checked, entries_checked, wake_pulses);
    $display("logic bench failures = %0d", failures);
    $finish;
  endtask

  // RUN
  initial begin
    for (int group = 0; group < 10; group++)
      frontend.weight[group] = group == 0 ? 1.0 : 2.0 ** (group - 1);
    frontend.offset_v           = 0.0;
    frontend.comparator_noise_v = 0.0;
    frontend.ktc_noise_v        = 0.0;
    frontend.sample_offset_v    = 0.0;
    frontend.sample_gain        = 1.0;
    frontend.aperture_s         = 0.0;
    frontend.delay_per_v_s      = 0.0;
    frontend.delay_per_v2_s     = 0.0;
    frontend.square_per_v       = 0.0;
    frontend.cube_per_v2        = 0.0;
    frontend.charge_slope       = 1.0;
    frontend.charge_bend_lsb    = 0.0;
    frontend.charge_bend_v      = 0.1;
    frontend.charge_cube_per_v3 = 0.0;
    frontend.noise_on           = 1'b0;
    frontend.noise_state        = 1;

    PD = 1'b1;
    repeat (3) @(posedge CLK);

    // fast range, then PD a quarter clock into state 8 of one more conversion
    load_code_inputs(32'd20240611);
    inputs.push_back(300.25);
    power_up("fast codes");
    wait_edge(conversion_edge(inputs.size() - 1, 8));
    power_down("pd in state 8", 0.25);

    // PD in state 15, once the fourth code is out
    inputs = '{-0.5, 0.5, 200.75, -333.25};
    power_up("restart after pd in state 8");
    wait_edge(conversion_edge(3, 15));
    power_down("pd in state 15", 0.25);

    inputs = '{-200.25, 411.5, -0.5};
    power_up("restart after pd in state 15");
    wait_edge(SYNC_EDGES + 5);
    power_down("pd in wake state 5", 0.25);

    // PD with the clock low, in the third conversion's state 11
    inputs = '{100.25, -411.75, 37.5};
    power_up("restart after pd in the wake");
    wait_edge(conversion_edge(2, 11));
    power_down("pd in state 11 with the clock low", 0.75);

    // RANGE changes only while PD is high, here as the clock period
    period_ns = SLOW_PERIOD_NS;
    load_code_inputs(32'd19700101);
    inputs.push_back(-300.75);
    power_up("slow codes after a range change");
    wait_edge(conversion_edge(inputs.size() - 1, 6));
    power_down("pd in state 6, slow", 0.25);

    period_ns = FAST_PERIOD_NS;
    inputs = '{255.75, -256.25, 0.25};
    power_up("fast codes after a range change");
    wait_edge(conversion_edge(2, 15));
    #(0.4 * period_ns);
    finish();
  end

endmodule
